`timescale 1ns / 1ps

module summer (
  input logic p1e,
  input real u_p,
  input real u_n,
  input real y1p,
  input real y1n,
  input real y2p,
  input real y2n,
  output real q_p,
  output real q_n
);
  import parameter_file::*;

  real vcm, vrefp, cu, c1, c2;

  initial begin
    vcm = get("vcm");
    vrefp = get("vrefp");
    cu = get("cu");
    c1 = get("c1");
    c2 = get("c2");
    q_p = vrefp;
    q_n = vrefp;
  end

  // top plates float from vrefp while the bottom plates leave vcm for the signals
  always @(negedge p1e) begin
    q_p = vrefp + (cu * (u_p - vcm) + c1 * (y1p - vcm) + c2 * (y2p - vcm)) / (cu + c1 + c2);
    q_n = vrefp + (cu * (u_n - vcm) + c1 * (y1n - vcm) + c2 * (y2n - vcm)) / (cu + c1 + c2);
  end
endmodule
