// Detector word decoder
`timescale 1ps/1ps

module word_decoder (
    input  logic [15:0] word,
    input  logic        sign,
    input  logic        open,
    output logic [4:0]  count,
    output logic        error_sign,
    output logic        saturated
);

    logic [1:0] pairs [8];
    logic [2:0] quads [4];
    logic [3:0] octets [2];

    // count the thermometer ones in a tree
    always_comb begin
        for (int i = 0; i < 8; i++)
            pairs[i] = 2'(word[2*i]) + 2'(word[2*i+1]);
        for (int i = 0; i < 4; i++)
            quads[i] = 3'(pairs[2*i]) + 3'(pairs[2*i+1]);
        for (int i = 0; i < 2; i++)
            octets[i] = 4'(quads[2*i]) + 4'(quads[2*i+1]);
        count = 5'(octets[0]) + 5'(octets[1]);
    end

    // take the sign as the sampler left it
    // The sampler reads dn on every up edge, so a divider edge still missing
    // at the capture already reads slow. The word then holds the last closed
    // comparison, which is itself full unless the oscillator is more than
    // about 45 % slow or the divider has just stopped.
    assign error_sign = sign;

    // read a comparison without its second edge as saturated
    // open is the registered up or dn line of the previous capture.
    assign saturated = count == 5'd16 || open;

endmodule
