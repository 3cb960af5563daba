`timescale 1ns / 1ps

module replay_bench;
  import parameter_file::*;

  logic p1, p1e, p2, p2e, strobe, decision;
  logic [1:0] clock_state, state;
  int period;
  real u_p, u_n, dac_p, dac_n, y2p, y2n, y1p, y1n;

  clock_generator clocks (.p1, .p1e, .p2, .p2e, .strobe, .state(clock_state), .period);

  resonator #(.STAGE(1)) resonator1 (.p1, .p1e, .p2, .p2e, .state, .in_p(u_p), .in_n(u_n),
                                     .ref_p(dac_p), .ref_n(dac_n), .y2p, .y2n, .out_p(y1p), .out_n(y1n));

  dac feedback (.bit_in(decision), .plate_p(dac_p), .plate_n(dac_n));

  int rows_state[$], rows_bit[$];
  real rows_u[$], rows_y2p[$], rows_y2n[$], rows_y2p_late[$], rows_y2n_late[$], rows_y1[$];
  int start, first, row, result_file;
  real vcm, y1_early;
  string stimulus_path, result_path;

  // rows of the stimulus: state u y2p y2n y2p_p2 y2n_p2 bit y1_p2, written by scripts/replay.py
  function automatic void read_stimulus(string path);
    int fd, count, values_state, values_bit;
    real u, a, b, c, e, y1;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot read %s", path);
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%d %f %f %f %f %f %d %f\n", values_state, u, a, b, c, e, values_bit, y1);
      if (count != 8) $fatal(1, "%s row %0d: expected 8 values", path, rows_state.size());
      rows_state.push_back(values_state);
      rows_u.push_back(u);
      rows_y2p.push_back(a);
      rows_y2n.push_back(b);
      rows_y2p_late.push_back(c);
      rows_y2n_late.push_back(e);
      rows_bit.push_back(values_bit);
      rows_y1.push_back(y1);
    end
    $fclose(fd);
  endfunction

  function automatic void present(int index);
    state = rows_state[index][1:0];
    u_p = vcm + rows_u[index] / 2;
    u_n = vcm - rows_u[index] / 2;
    y2p = rows_y2p[index];
    y2n = rows_y2n[index];
    decision = rows_bit[index] > 0;
  endfunction

  initial begin
    vcm = get("vcm");
    if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "+stimulus=FILE is needed");
    if (!$value$plusargs("result=%s", result_path)) $fatal(1, "+result=FILE is needed");
    if (!$value$plusargs("start=%d", start)) start = -1;
    read_stimulus(stimulus_path);
    first = start < 0 ? 0 : start + 2;
    if (first >= rows_state.size()) $fatal(1, "nothing to replay after row %0d", start);

    // The presets wait for the resonator's own start-up, which empties its pairs.
    #1;

    // pairs as the circuit left them after the start period and the next
    if (start >= 0) begin
      resonator1.preset(rows_state[start], rows_y1[start], rows_y2p_late[start], rows_y2n_late[start]);
      resonator1.preset(rows_state[start + 1], rows_y1[start + 1], rows_y2p_late[start + 1],
                        rows_y2n_late[start + 1]);
    end
    result_file = $fopen(result_path, "w");
    if (result_file == 0) $fatal(1, "cannot write %s", result_path);
    row = first;
    present(row);
  end

  always @(posedge p2) begin
    y2p = rows_y2p_late[row];
    y2n = rows_y2n_late[row];
  end

  always @(negedge p1e) begin
    #1 y1_early = y1p - y1n;
  end

  always @(negedge p2e) begin
    #1 $fwrite(result_file, "%0d %.9e %.9e\n", row, y1_early, y1p - y1n);
    if (row + 1 == rows_state.size()) begin
      $fclose(result_file);
      $finish;
    end
  end

  always @(negedge p2) begin
    row = row + 1;
    present(row);
  end
endmodule
