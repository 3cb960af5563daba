`timescale 1ns / 1ps

module comparator (
  input logic strobe,
  input real in_p,
  input real in_n,
  output logic bit_out
);
  import parameter_file::*;

  real offset, noise;
  longint unsigned seed;

  // xorshift64 and Box-Muller, so that a seed gives the same noise on every machine
  function automatic real uniform();
    seed ^= seed << 13;
    seed ^= seed >> 7;
    seed ^= seed << 17;
    return (real'(seed >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * 3.141592653589793 * uniform());
  endfunction

  initial begin
    int number;
    real sign;
    number = 1;
    sign = 1.0;
    void'($value$plusargs("seed=%d", number));
    void'($value$plusargs("offset_sign=%f", sign));
    if (sign != 1.0 && sign != -1.0) $fatal(1, "+offset_sign must be +1 or -1");
    seed = 64'h9E3779B97F4A7C15 ^ longint'(number);
    offset = sign * get("comparator_offset");
    noise = get("comparator_noise");
    bit_out = 1'b0;
  end

  always @(posedge strobe)
    bit_out = in_p - in_n + offset + noise * gaussian() > 0.0;
endmodule
