// Reference serial divider with a reset data path
`timescale 1ps/1ps

module serial_divider_reference #(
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

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            quotient  <= '0;
            bits_left <= '0;
            busy      <= 1'b0;
        end else if (start) begin
            remainder <= '0;
            quotient  <= dividend;
            bits_left <= ($clog2(WIDTH+1))'(WIDTH);
            busy      <= 1'b1;
        end else if (busy) begin
            if (difference[WIDTH]) begin
                remainder <= trial_remainder;
                quotient  <= {quotient[WIDTH-2:0], 1'b0};
            end else begin
                remainder <= difference[WIDTH-1:0];
                quotient  <= {quotient[WIDTH-2:0], 1'b1};
            end
            bits_left <= bits_left - 1'b1;
            busy      <= bits_left != 1;
        end
    end

endmodule
