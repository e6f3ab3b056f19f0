// Detector word decoder
`timescale 1ps/1ps

module word_decoder (
    input  logic [15:0] word,
    input  logic        sign,
    input  logic        up,
    input  logic        dn,
    output logic [4:0]  count,
    output logic        error_sign,
    output logic        saturated
);

    logic [1:0] pairs [8];
    logic [2:0] quads [4];
    logic [3:0] octets [2];
    logic [4:0] ones;
    logic       stale;

    // count the thermometer ones in a tree
    always_comb begin
        for (int i = 0; i < 8; i++)
            pairs[i] = 2'(word[2*i]) + 2'(word[2*i+1]);
        for (int i = 0; i < 4; i++)
            quads[i] = 3'(pairs[2*i]) + 3'(pairs[2*i+1]);
        for (int i = 0; i < 2; i++)
            octets[i] = 4'(quads[2*i]) + 4'(quads[2*i+1]);
        ones = 5'(octets[0]) + 5'(octets[1]);
    end

    // read a comparison without its second edge as saturated
    // A line still high at the capture means that edge never came. With up
    // high the divider edge is missing, so the oscillator reads slow.
    assign stale      = up || dn;
    assign count      = stale ? 5'd16 : ones;
    assign error_sign = up ? 1'b1 : dn ? 1'b0 : sign;
    assign saturated  = count == 5'd16;

endmodule
