// Reference loop filter with the wide products
`timescale 1ps/1ps

module loop_filter_reference #(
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

    localparam int WIDTH = FRACTION + 16;
    localparam logic signed [WIDTH-1:0] TOP = WIDTH'(127) <<< FRACTION;

    logic [7:0]              p_mantissa, i_mantissa;
    logic [4:0]              p_shift, i_shift;
    logic signed [WIDTH-1:0] p_gain, i_gain, total_gain;
    logic signed [WIDTH-1:0] level_step, integral_step;
    logic signed [6:0]       odd;
    logic signed [WIDTH-1:0] base, offset_term, level_term;
    logic signed [WIDTH-1:0] integral_sum, integral_next;
    logic signed [WIDTH-1:0] level_sum, level_next, dither_sum;
    logic                    level_low, level_high;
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

    // scale the half gains to the integrator fraction
    // A count k stands for k + 1/2 steps, so the filter multiplies the odd
    // number 2k + 1 by half of each gain. A shift above FRACTION - 1
    // truncates the half gain.
    assign p_gain     = WIDTH'({p_mantissa, FRACTION'(0)} >> (6'(p_shift) + 6'd1));
    assign i_gain     = WIDTH'({i_mantissa, FRACTION'(0)} >> (6'(i_shift) + 6'd1));
    assign total_gain = p_gain + i_gain;

    // sign the steps from the static gains
    // Only a multiplexer then stands between the captured sign and the adders,
    // which must settle in the half period after the falling-edge capture.
    assign level_step    = sign ? total_gain : -total_gain;
    assign integral_step = sign ? i_gain : -i_gain;

    // read the count as count + 1/2 steps
    assign odd = $signed({1'b0, count, 1'b1});

    // integrate and clamp to the code range
    // The integrator is clamped, not only the output, so a long saturation
    // cannot wind it up beyond the last code.
    assign base          = WIDTH'(integrator);
    assign integral_sum  = base + odd * integral_step;
    assign integral_next = integral_sum < 0   ? '0  :
                           integral_sum > TOP ? TOP : integral_sum;

    // add both paths and clamp once
    // Both steps carry the error sign, so this equals clamping the integral
    // first and then adding the proportional term.
    // During a hold the integrator and level stay, and the output is the
    // integrator plus a whole-code offset, still dithered.
    assign offset_term = WIDTH'(offset) <<< FRACTION;
    assign level_term  = hold ? offset_term : odd * level_step;
    assign level_sum   = base + level_term;
    assign level_low  = level_sum < 0;
    assign level_high = level_sum > TOP;
    assign level_next = level_low ? '0 : level_high ? TOP : level_sum;

    // dither the fraction into the fine LSB
    // The residue is added alongside the level sum rather than after it, and
    // the clamp flags choose the result.
    assign dither_sum   = base + WIDTH'(residue) + level_term;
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
