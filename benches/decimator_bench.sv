`timescale 1ns / 1ps

module decimator_bench;

    logic               clk = 1'b0;
    logic               reset_n = 1'b0;
    logic               sample = 1'b0;
    logic               modulator_bit = 1'b0;
    logic signed [24:0] in_phase;
    logic signed [24:0] quadrature;
    logic               valid;

    int words_file;
    int expected_file;
    int words = 0;
    int mismatches = 0;
    int missing = 0;
    int extra = 0;
    bit done = 1'b0;

    decimator dut (.*);

    always #5 clk = ~clk;

    // compare every word as it appears
    always @(posedge clk) begin
        int expected_i;
        int expected_q;
        if (valid && !done) begin
            words++;
            $fdisplay(words_file, "%0d %0d", in_phase, quadrature);
            if ($fscanf(expected_file, "%d %d", expected_i, expected_q) != 2) begin
                extra++;
            end else if (in_phase != 25'(expected_i) || quadrature != 25'(expected_q)) begin
                if (mismatches < 10)
                    $display("word %0d: %0d %0d, expected %0d %0d", words - 1, in_phase, quadrature,
                             expected_i, expected_q);
                mismatches++;
            end
        end
    end

    initial begin
        string name;
        string bits_path;
        string expected_path;
        string words_path;
        int bits_file;
        int value;
        int expected_i;
        int expected_q;

        if (!$value$plusargs("name=%s", name) || !$value$plusargs("bits=%s", bits_path)
                || !$value$plusargs("expected=%s", expected_path) || !$value$plusargs("words=%s", words_path))
            $fatal(1, "decimator_bench: +name=, +bits=, +expected= and +words= are needed");
        bits_file = $fopen(bits_path, "r");
        expected_file = $fopen(expected_path, "r");
        words_file = $fopen(words_path, "w");
        if (bits_file == 0 || expected_file == 0 || words_file == 0)
            $fatal(1, "decimator_bench: cannot open %s, %s or %s", bits_path, expected_path, words_path);

        // inputs change on the falling edge, clear of the sampling edge
        repeat (3) @(negedge clk);
        reset_n = 1'b1;

        // one strobe every third clock, so that a word must hold between strobes
        while ($fscanf(bits_file, "%d", value) == 1) begin
            if (value != 0 && value != 1)
                $fatal(1, "decimator_bench: bit %0d in %s", value, bits_path);
            sample = 1'b1;
            modulator_bit = value[0];
            @(negedge clk);
            sample = 1'b0;
            repeat (2) @(negedge clk);
        end
        repeat (4) @(posedge clk);
        done = 1'b1;

        while ($fscanf(expected_file, "%d %d", expected_i, expected_q) == 2)
            missing++;
        $fclose(words_file);
        $display("%s_words = %0d", name, words);
        $display("%s_mismatches = %0d", name, mismatches);
        $display("%s_missing_words = %0d", name, missing);
        $display("%s_extra_words = %0d", name, extra);
        $finish;
    end

endmodule
