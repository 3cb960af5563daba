`timescale 1ns / 1ps

module dac (
  input logic bit_in,
  output real plate_p,
  output real plate_n
);
  import parameter_file::*;

  real vrefp, vrefn;

  initial begin
    vrefp = get("vrefp");
    vrefn = get("vrefn");
  end

  always @(bit_in) begin
    plate_p = bit_in ? vrefp : vrefn;
    plate_n = bit_in ? vrefn : vrefp;
  end
endmodule
