`timescale 1ns / 1ps

module decimator_reset;

    localparam int CYCLES = 1200;

    logic               clk = 1'b0;
    logic               reset_n = 1'bx;
    logic               sample = 1'bx;
    logic               modulator_bit = 1'bx;
    logic signed [24:0] in_phase;
    logic signed [24:0] quadrature;
    logic               valid;

    int  seed = 7;
    int  unknown = 0;
    int  cycles = 0;
    int  words = 0;
    bit  checking = 1'b0;

    decimator dut (.*);

    always #5 clk = ~clk;

    // every output at every edge after reset
    always @(posedge clk) begin
        if (checking) begin
            cycles++;
            unknown += $isunknown(in_phase) + $isunknown(quadrature) + $isunknown(valid);
            if (valid === 1'b1)
                words++;
        end
    end

    initial begin
        // unknown inputs and state, then reset with the inputs still unknown
        repeat (8) @(negedge clk);
        reset_n = 1'b0;
        repeat (3) @(negedge clk);
        reset_n = 1'b1;
        checking = 1'b1;

        // random bits, with a strobe on about three edges in four
        repeat (CYCLES) begin
            sample = ($random(seed) & 3) != 0;
            modulator_bit = $random(seed) & 1;
            @(negedge clk);
        end

        $display("checked_cycles = %0d", cycles);
        $display("words = %0d", words);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
