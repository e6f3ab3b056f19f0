// Loop filter
`timescale 1ps/1ps

module loop_filter #(
    parameter int FRACTION = 24
) (
    input  logic                        clk,
    input  logic                        rst_n,
    input  logic                        enable,
    input  logic [4:0]                  count,
    input  logic                        sign,
    input  logic                        hold,
    input  logic signed [4:0]           offset,
    input  logic                        gear,
    input  logic [7:0]                  kp_mantissa,
    input  logic [4:0]                  kp_shift,
    input  logic [7:0]                  ki_mantissa,
    input  logic [4:0]                  ki_shift,
    input  logic [7:0]                  kp_acquire_mantissa,
    input  logic [4:0]                  kp_acquire_shift,
    input  logic [7:0]                  ki_acquire_mantissa,
    input  logic [4:0]                  ki_acquire_shift,
    input  logic                        preset_load,
    input  logic [6:0]                  preset,
    input  logic [15:0]                 preset_fraction,
    output logic [6:0]                  fine,
    output logic signed [FRACTION+7:0]  integrator,
    output logic signed [FRACTION+7:0]  level
);

    // The integrator and every code lie below 2^CODE. Each term is cut to CODE
    // bits with a flag for any bit above, and a flagged term clamps the sum on
    // the side of its sign, as it would at full width. Sums of the integrator
    // and two cut terms need WIDTH bits with the sign.
    localparam int CODE  = FRACTION + 7;
    localparam int WIDTH = CODE + 3;
    localparam logic signed [WIDTH-1:0] TOP = WIDTH'(127) <<< FRACTION;

    logic [7:0]              p_mantissa, i_mantissa, p_kept, i_kept;
    logic [4:0]              p_shift, i_shift, p_left, i_left;
    logic [5:0]              odd;
    logic [13:0]             p_product, i_product, p_limit, i_limit;
    logic                    p_big, i_big, level_big;
    logic [CODE-1:0]         p_term, i_term;
    logic [WIDTH-1:0]        first_term, second_term;
    logic [WIDTH-1:0]        mask, base, residue_term, offset_term;
    logic [WIDTH-1:0]        partial_sum, partial_carry;
    logic [CODE-1:0]         dither_partial, dither_carry, dither_flip;
    logic [WIDTH-1:0]        integral_flip, level_flip, bound, integral_check, level_check;
    logic [WIDTH-1:0]        integral_bound_sum, integral_bound_carry, level_bound_sum, level_bound_carry;
    logic signed [WIDTH-1:0] integral_sum, integral_next;
    logic signed [WIDTH-1:0] level_sum, level_next;
    logic [CODE-1:0]         dither_sum;
    logic                    negative, integral_low, integral_high, level_low, level_high;
    logic [6:0]              fine_next;
    logic [FRACTION-1:0]     residue, residue_next;
    logic signed [FRACTION+7:0] preset_start;

    // place the preset code and its fraction in the integrator format
    assign preset_start = $signed({1'b0, preset, preset_fraction, (FRACTION-16)'(0)});

    // select the gear
    assign p_mantissa = gear ? kp_acquire_mantissa : kp_mantissa;
    assign p_shift    = gear ? kp_acquire_shift    : kp_shift;
    assign i_mantissa = gear ? ki_acquire_mantissa : ki_mantissa;
    assign i_shift    = gear ? ki_acquire_shift    : ki_shift;

    // split each half gain into a mantissa and a left shift
    // A count k stands for k + 1/2 steps, so the filter multiplies the odd
    // number 2k + 1 by half of each gain, mantissa x 2^(FRACTION - 1 - shift).
    // A shift above FRACTION - 1 truncates the half gain, which here drops the
    // mantissa's low bits before the product, so the result is unchanged.
    assign p_kept = p_shift > 5'(FRACTION - 1) ? p_mantissa >> (p_shift - 5'(FRACTION - 1)) : p_mantissa;
    assign i_kept = i_shift > 5'(FRACTION - 1) ? i_mantissa >> (i_shift - 5'(FRACTION - 1)) : i_mantissa;
    assign p_left = p_shift > 5'(FRACTION - 1) ? 5'd0 : 5'(FRACTION - 1) - p_shift;
    assign i_left = i_shift > 5'(FRACTION - 1) ? 5'd0 : 5'(FRACTION - 1) - i_shift;

    // mark the product bits that land at 2^CODE or above
    assign p_limit = 14'h3fff << (6'(CODE) - 6'(p_left));
    assign i_limit = 14'h3fff << (6'(CODE) - 6'(i_left));

    // multiply the narrow mantissas, then shift
    // The shifts and kept mantissas are static, so only a small multiplier and
    // the shifters' data path stand between the captured count and the adders,
    // which must settle in the half period after the falling-edge capture.
    assign odd       = {count, 1'b1};
    assign p_product = 14'(odd) * 14'(p_kept);
    assign i_product = 14'(odd) * 14'(i_kept);
    assign p_term    = CODE'(p_product) << p_left;
    assign i_term    = CODE'(i_product) << i_left;
    assign p_big     = |(p_product & p_limit);
    assign i_big     = |(i_product & i_limit);

    // subtract by complementing around the sum
    // base - x equals ~(~base + x), so a negative step needs no carry-in and
    // both signs share one adder. During a hold the integrator and level stay,
    // and the output is the integrator plus a whole-code offset, still
    // dithered, which takes the place of the proportional term.
    assign base        = WIDTH'(integrator);
    assign negative    = !sign && !hold;
    assign mask        = {WIDTH{negative}};
    assign offset_term = WIDTH'(offset) << FRACTION;
    assign first_term  = hold ? offset_term : WIDTH'(p_term);
    assign second_term = hold ? '0 : WIDTH'(i_term);
    assign level_big   = !hold && (p_big || i_big);

    // compare with the top code beside the adders
    // An unflipped sum is above TOP when it less TOP + 1 has no sign, and a
    // flipped one when it plus TOP + 1 has a sign, so the clamp needs only the
    // carries of one more sum and not the sum itself.
    assign bound = negative ? WIDTH'(TOP) + WIDTH'(1) : -(WIDTH'(TOP) + WIDTH'(1));

    // integrate and clamp to the code range
    // The integrator is clamped, not only the output, so a long saturation
    // cannot wind it up beyond the last code.
    assign integral_flip        = (base ^ mask) + WIDTH'(i_term);
    assign integral_bound_sum   = (base ^ mask) ^ WIDTH'(i_term) ^ bound;
    assign integral_bound_carry = {((base ^ mask) & WIDTH'(i_term) | (base ^ mask) & bound
                                    | WIDTH'(i_term) & bound), 1'b0};
    assign integral_check       = integral_bound_sum + integral_bound_carry;
    assign integral_sum         = integral_flip ^ mask;
    assign integral_low         = integral_sum[WIDTH-1];
    assign integral_high        = integral_check[WIDTH-1] == negative;
    assign integral_next        = i_big         ? (sign ? TOP : '0) :
                                  integral_low  ? '0  :
                                  integral_high ? TOP : integral_sum;

    // add both paths in carry-save form and clamp once
    // Both steps carry the error sign, so this equals clamping the integral
    // first and then adding the proportional term. The dither sum adds the
    // residue to the same carry-save pair, as base + residue - x equals
    // ~(~base + x + ~residue + 1), and is used only below 2^CODE.
    assign partial_sum       = (base ^ mask) ^ first_term ^ second_term;
    assign partial_carry     = {((base ^ mask) & first_term | (base ^ mask) & second_term
                                 | first_term & second_term), 1'b0};
    assign residue_term      = WIDTH'(residue) ^ mask;
    assign dither_partial    = CODE'(partial_sum ^ partial_carry ^ residue_term);
    assign dither_carry      = CODE'({(partial_sum & partial_carry | partial_sum & residue_term
                                       | partial_carry & residue_term), negative});
    assign level_flip        = partial_sum + partial_carry;
    assign level_bound_sum   = partial_sum ^ partial_carry ^ bound;
    assign level_bound_carry = {(partial_sum & partial_carry | partial_sum & bound
                                 | partial_carry & bound), 1'b0};
    assign level_check       = level_bound_sum + level_bound_carry;
    assign dither_flip       = dither_partial + dither_carry;
    assign level_sum         = level_flip ^ mask;
    assign dither_sum        = dither_flip ^ CODE'(mask);
    assign level_low         = level_big ? negative  : level_sum[WIDTH-1];
    assign level_high        = level_big ? !negative : level_check[WIDTH-1] == negative;
    assign level_next        = level_low ? '0 : level_high ? TOP : level_sum;

    // dither the fraction into the fine LSB
    // The clamp flags of the level sum choose the result.
    assign fine_next    = level_low  ? 7'd0   :
                          level_high ? 7'd127 : dither_sum[FRACTION+6:FRACTION];
    assign residue_next = level_low || level_high ? residue : dither_sum[FRACTION-1:0];

    // update state
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator <= (FRACTION+8)'(64) <<< FRACTION;
            level      <= (FRACTION+8)'(64) <<< FRACTION;
            residue    <= '0;
            fine       <= 7'd64;
        end else if (preset_load) begin
            integrator <= preset_start;
            level      <= preset_start;
            residue    <= '0;
            fine       <= preset;
        end else if (enable) begin
            if (!hold) begin
                integrator <= integral_next[FRACTION+7:0];
                level      <= level_next[FRACTION+7:0];
            end
            residue    <= residue_next;
            fine       <= fine_next;
        end
    end

endmodule
