// Behavioural divider

`timescale 1fs/1fs

module model_divider (
    input  wire        clock_edge,
    input  wire        restart,
    input  wire [4:0]  m,
    input  wire [63:0] delay_fs,
    output reg         div
);
    reg [5:0] count;

    initial begin
        count = 6'd0;
        div = 1'b0;
    end

    // hold at restart, and start clean at the release
    always @(restart) begin
        count = 6'd0;
        div = 1'b0;
    end

    // count clk_out periods; every change of clock_edge is one rising clk_out edge
    always @(clock_edge) begin
        if (!restart) begin
            count = count + 6'd1;
            if (count == {m, 1'b0}) begin
                count = 6'd0;
                div <= #(delay_fs) 1'b1;
            end else if (count == {1'b0, m}) begin
                div <= #(delay_fs) 1'b0;
            end
        end
    end
endmodule
