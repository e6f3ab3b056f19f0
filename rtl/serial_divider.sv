// Serial divider
`timescale 1ps/1ps

module serial_divider #(
    parameter int WIDTH = 28
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [WIDTH-1:0] dividend,
    input  logic [WIDTH-1:0] divisor,
    output logic [WIDTH-1:0] quotient,
    output logic             busy
);

    logic [WIDTH-1:0] remainder, trial_remainder;
    logic [WIDTH:0]   difference;
    logic [$clog2(WIDTH+1)-1:0] bits_left;

    // restore one quotient bit a cycle
    assign trial_remainder = {remainder[WIDTH-2:0], quotient[WIDTH-1]};
    assign difference      = {1'b0, trial_remainder} - {1'b0, divisor};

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
            if (difference[WIDTH]) begin
                remainder <= trial_remainder;
                quotient  <= {quotient[WIDTH-2:0], 1'b0};
            end else begin
                remainder <= difference[WIDTH-1:0];
                quotient  <= {quotient[WIDTH-2:0], 1'b1};
            end
            bits_left <= bits_left - 1'b1;
        end
    end

endmodule
