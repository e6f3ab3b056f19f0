// Behavioural phase detector and TDC

`timescale 1fs/1fs

module model_detector (
    input  wire               ref_clock,
    input  wire               div,
    input  wire               reset,
    input  wire signed [63:0] step_fs,
    input  wire signed [63:0] offset_fs,
    input  wire signed [63:0] settle_fs,
    input  wire signed [63:0] slope,
    input  wire signed [63:0] range,
    output reg         [15:0] word,
    output reg                sign,
    output reg                up,
    output reg                dn
);
    reg signed [63:0] ref_time, div_time, offset, size, count;

    initial begin
        word = 16'd0;
        sign = 1'b0;
        up = 1'b0;
        dn = 1'b0;
    end

    // clear the PFD and the samplers while restart is high
    always @(posedge reset) begin
        up = 1'b0;
        dn = 1'b0;
        word = 16'd0;
        sign = 1'b0;
    end

    // set up on the reference edge; an edge while up is still high is lost, as in a PFD
    // The sign sampler reads dn on the up edge, so with the fitted slope positive a reference
    // edge that comes first reads slow at once, before the divider edge closes the comparison.
    always @(posedge ref_clock) begin
        if (!reset && !up) begin
            up = 1'b1;
            ref_time = $time;
            if (dn)
                compare;
            else if (slope > 0)
                sign <= #(settle_fs) 1'b1;
        end
    end

    always @(posedge div) begin
        if (!reset && !dn) begin
            dn = 1'b1;
            div_time = $time;
            if (up) compare;
        end
    end

    // count whole steps from the centre of the zero window and saturate to the range
    // The word and sign change settle_fs after the later edge and hold until the next pair.
    task compare;
        begin
            offset = div_time - ref_time - offset_fs;
            size = offset < 0 ? -offset : offset;
            count = size / step_fs;
            if (count > range) count = range;
            up = 1'b0;
            dn = 1'b0;
            word <= #(settle_fs) 16'hffff >> (16 - count);
            sign <= #(settle_fs) (slope > 0) ? (offset > 0) : (offset < 0);
        end
    endtask
endmodule
