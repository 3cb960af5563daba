module decimator #(
    parameter int RATIO = 50,
    parameter int WIDTH = 2 + $clog2(RATIO ** 4)
) (
    input  logic                    clk,
    input  logic                    reset_n,
    input  logic                    sample,
    input  logic                    modulator_bit,
    output logic signed [WIDTH-1:0] in_phase,
    output logic signed [WIDTH-1:0] quadrature,
    output logic                    valid
);

    logic [1:0]               phase;
    logic [$clog2(RATIO)-1:0] count;
    logic                     last;
    logic signed [1:0]        level;
    logic signed [1:0]        mix_i;
    logic signed [1:0]        mix_q;

    assign last  = count == $bits(count)'(RATIO - 1);
    assign level = modulator_bit ? 2'sd1 : -2'sd1;

    // fs/4 mixer, I +1 0 -1 0 and Q 0 +1 0 -1
    always_comb begin
        mix_i = '0;
        mix_q = '0;
        case (phase)
            2'd0: mix_i = level;
            2'd1: mix_q = level;
            2'd2: mix_i = -level;
            2'd3: mix_q = -level;
        endcase
    end

    // the reset is asynchronous because every flip-flop of the kit's library has
    // one, so it costs no gate. reset_n must still be released in step with clk.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase <= '0;
            count <= '0;
            valid <= 1'b0;
        end else begin
            valid <= sample && last;
            if (sample) begin
                phase <= phase + 2'd1;
                count <= last ? '0 : count + 1'b1;
            end
        end
    end

    cic #(.WIDTH(WIDTH)) branch_i (
        .clk, .reset_n, .sample, .last,
        .data(mix_i),
        .word(in_phase)
    );

    cic #(.WIDTH(WIDTH)) branch_q (
        .clk, .reset_n, .sample, .last,
        .data(mix_q),
        .word(quadrature)
    );

endmodule

module cic #(
    parameter int WIDTH = 25,
    parameter int ORDER = 4
) (
    input  logic                    clk,
    input  logic                    reset_n,
    input  logic                    sample,
    input  logic                    last,
    input  logic signed [1:0]       data,
    output logic signed [WIDTH-1:0] word
);

    logic signed [WIDTH-1:0] integrator [ORDER];
    logic signed [WIDTH-1:0] delay [ORDER];
    logic signed [WIDTH-1:0] difference [ORDER];

    // combs at the output rate
    always_comb begin
        difference[0] = integrator[ORDER-1] - delay[0];
        for (int k = 1; k < ORDER; k++)
            difference[k] = difference[k-1] - delay[k];
    end

    // integrators wrap modulo 2^WIDTH, which the combs undo
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            for (int k = 0; k < ORDER; k++) begin
                integrator[k] <= '0;
                delay[k] <= '0;
            end
            word <= '0;
        end else if (sample) begin
            integrator[0] <= integrator[0] + WIDTH'(data);
            for (int k = 1; k < ORDER; k++)
                integrator[k] <= integrator[k] + integrator[k-1];

            if (last) begin
                delay[0] <= integrator[ORDER-1];
                for (int k = 1; k < ORDER; k++)
                    delay[k] <= difference[k-1];
                word <= difference[ORDER-1];
            end
        end
    end

endmodule
