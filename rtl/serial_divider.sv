// Serial divider
`timescale 1ps/1ps

module serial_divider #(
    parameter int WIDTH         = 28,
    parameter int DIVISOR_WIDTH = 28
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [WIDTH-1:0] dividend,
    input  logic [DIVISOR_WIDTH-1:0] divisor,
    output logic [WIDTH-1:0] quotient,
    output logic             busy
);

    logic [DIVISOR_WIDTH-1:0] remainder;
    logic [DIVISOR_WIDTH:0]   trial_remainder;
    logic [DIVISOR_WIDTH+1:0] difference;
    logic [$clog2(WIDTH+1)-1:0] bits_left;

    // restore one quotient bit a cycle
    // The remainder stays below the divisor, so it needs the divisor's width.
    assign trial_remainder = {remainder, quotient[WIDTH-1]};
    assign difference      = {1'b0, trial_remainder} - (DIVISOR_WIDTH+2)'(divisor);

    // run while busy
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            busy <= 1'b0;
        else if (start)
            busy <= 1'b1;
        else if (busy)
            busy <= bits_left != 1;
    end

    // shift the quotient in
    // The data path is loaded by every start and read only after it, so it
    // needs no reset.
    always_ff @(posedge clk) begin
        if (start) begin
            remainder <= '0;
            quotient  <= dividend;
            bits_left <= ($clog2(WIDTH+1))'(WIDTH);
        end else if (busy) begin
            if (difference[DIVISOR_WIDTH+1]) begin
                remainder <= DIVISOR_WIDTH'(trial_remainder);
                quotient  <= {quotient[WIDTH-2:0], 1'b0};
            end else begin
                remainder <= difference[DIVISOR_WIDTH-1:0];
                quotient  <= {quotient[WIDTH-2:0], 1'b1};
            end
            bits_left <= bits_left - 1'b1;
        end
    end

endmodule
