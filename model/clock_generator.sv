`timescale 1ns / 1ps

module clock_generator #(parameter int PERIOD_NS = 2500) (
  output logic p1,
  output logic p1e,
  output logic p2,
  output logic p2e,
  output logic strobe,
  output logic [1:0] state,
  output int period
);
  localparam int HALF = PERIOD_NS / 2;

  // p1e falls at (period + 0.5) / fs, and the pair state steps in the gap after p2
  initial begin
    {p1, p1e, p2, p2e, strobe} = '0;
    state = 2'd0;
    period = 0;
    forever begin
      #10 p1 = 1; p1e = 1;
      #(HALF - 10) p1e = 0;
      #5 p1 = 0;
      #7 strobe = 1;
      #8 p2 = 1; p2e = 1;
      #(HALF - 25) p2e = 0;
      #5 p2 = 0; strobe = 0;
      state = state + 2'd1;
      period = period + 1;
    end
  end
endmodule
