`timescale 1ns / 1ps

module modulator;
  import parameter_file::*;

  localparam real FS = 400e3;

  logic p1, p1e, p2, p2e, strobe, decision;
  logic [1:0] state;
  int period;
  real u_p, u_n, dac_p, dac_n, y1p, y1n, y2p, y2n, q_p, q_n, vcm_level;

  clock_generator clocks (.p1, .p1e, .p2, .p2e, .strobe, .state, .period);

  resonator #(.STAGE(1)) resonator1 (.p1, .p1e, .p2, .p2e, .state, .in_p(u_p), .in_n(u_n),
                                     .ref_p(dac_p), .ref_n(dac_n), .y2p, .y2n, .out_p(y1p), .out_n(y1n));

  resonator #(.STAGE(2)) resonator2 (.p1, .p1e, .p2, .p2e, .state, .in_p(y1p), .in_n(y1n),
                                     .ref_p(vcm_level), .ref_n(vcm_level), .y2p(vcm_level), .y2n(vcm_level),
                                     .out_p(y2p), .out_n(y2n));

  summer sum (.p1e, .u_p, .u_n, .y1p, .y1n, .y2p, .y2n, .q_p, .q_n);

  comparator compare (.strobe, .in_p(q_p), .in_n(q_n), .bit_out(decision));

  dac feedback (.bit_in(decision), .plate_p(dac_p), .plate_n(dac_n));

  int samples, bits_file, replay_file;
  real amplitude, frequency, skew, dbfs, u_sampled, u_written, y1_sampled, y1_peak, y2_peak;
  string bits_path, replay_path;

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real input_voltage(real time_s);
    return amplitude * $sin(2.0 * 3.141592653589793 * frequency * time_s);
  endfunction

  initial begin
    vcm_level = get("vcm");
    u_p = vcm_level;
    u_n = vcm_level;
    if (!$value$plusargs("samples=%d", samples) || samples < 1) $fatal(1, "+samples=N (N > 0) is needed");
    if (!$value$plusargs("dbfs=%f", dbfs)) $fatal(1, "+dbfs=D is needed");
    if (!$value$plusargs("frequency=%f", frequency)) $fatal(1, "+frequency=HZ is needed");
    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "+bits=FILE is needed");
    skew = 0.0;
    void'($value$plusargs("replay_skew_ns=%f", skew));
    amplitude = (get("vrefp") - get("vrefn")) * 10.0 ** (dbfs / 20.0);

    bits_file = $fopen(bits_path, "w");
    if (bits_file == 0) $fatal(1, "cannot write %s", bits_path);
    replay_file = 0;
    if ($value$plusargs("replay=%s", replay_path)) begin
      replay_file = $fopen(replay_path, "w");
      if (replay_file == 0) $fatal(1, "cannot write %s", replay_path);
      $fwrite(replay_file, "# period state u y2p y2n bit y1_p1 y1_p2 (model, %0.2f dBFS, u sampled %0.3f ns late)\n",
              dbfs, skew);
    end
    y1_peak = 0.0;
    y2_peak = 0.0;
  end

  // input held from the rise of p1, as sampled at the fall of p1e
  always @(posedge p1) begin
    u_sampled = input_voltage((period + 0.5) / FS);
    u_written = input_voltage((period + 0.5) / FS + skew * 1e-9);
    u_p = vcm_level + u_sampled / 2;
    u_n = vcm_level - u_sampled / 2;
  end

  always @(negedge p1e) begin
    #1;
    y1_sampled = y1p - y1n;
    if (magnitude(y1_sampled) > y1_peak) y1_peak = magnitude(y1_sampled);
    if (magnitude(y2p - y2n) > y2_peak) y2_peak = magnitude(y2p - y2n);
    if (replay_file != 0)
      $fwrite(replay_file, "%0d %0d %.9e %.9e %.9e", period, state, u_written, y2p, y2n);
  end

  always @(negedge p2e) begin
    #1;
    if (magnitude(y1p - y1n) > y1_peak) y1_peak = magnitude(y1p - y1n);
    $fwrite(bits_file, "%.9e %0d\n", (period + 0.5) / FS, decision ? 1 : -1);
    if (replay_file != 0)
      $fwrite(replay_file, " %0d %.9e %.9e\n", decision ? 1 : -1, y1_sampled, y1p - y1n);
    if (period + 1 == samples) begin
      $fclose(bits_file);
      if (replay_file != 0) $fclose(replay_file);
      $display("y1_peak_v = %.6f", y1_peak);
      $display("y2_peak_v = %.6f", y2_peak);
      $finish;
    end
  end
endmodule
