// Gain calibration
`timescale 1ps/1ps

module gain_calibration #(
    parameter int PAIRS        = 4,
    parameter int ATTEMPTS     = 8,
    parameter int RAMP_CYCLES  = 8,
    parameter int SETTLE_LIMIT = 256,
    parameter int CLOSE_LIMIT  = 64
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              abort,
    input  logic              valid,
    input  logic [4:0]        count,
    input  logic              error_sign,
    input  logic              saturated,
    input  logic              settled,
    output logic              hold,
    output logic signed [4:0] offset,
    output logic              busy,
    output logic              done,
    output logic              failed,
    output logic [15:0]       calibrated_k,
    output logic [12:0]       kp_calibrated,
    output logic [12:0]       ki_calibrated,
    output logic              gain_load,
    output logic              gain_default
);

    typedef enum logic [3:0] {
        IDLE, SETTLE, PROBE, CLOSE, RAMP, DIVIDE_START, DIVIDE_K, DIVIDE_RECIPROCAL, MULTIPLY,
        NORMALISE, ENCODE, FINISH
    } step_t;

    // window of K in 1/K with 16 fractional bits: 0.25 to 1.6
    localparam logic [27:0] RECIPROCAL_LOW  = 28'd40960;
    localparam logic [27:0] RECIPROCAL_HIGH = 28'd262144;
    // alpha = 205 / 2^11 and alpha^2 / (4 zeta^2) = 1165 / 2^20
    localparam logic [10:0] KP_CONSTANT = 11'd205;
    localparam logic [10:0] KI_CONSTANT = 11'd1165;
    // the bit of the product that is taken as its top once normalised
    localparam int TOP_BIT = 29;

    step_t              step;
    logic [8:0]         cycles;
    logic [3:0]         window_run;
    logic [2:0]         step_size;
    logic [2:0]         usable, attempts;
    logic [4:0]         step_sum;
    logic signed [6:0]  error, reference;
    logic signed [15:0] pair_sum, total;
    logic               pair_saturated, reverse;
    logic [5:0]         up_cycles, down_cycles;
    logic               probe_down;
    logic [6:0]         up_span, down_span;
    logic [7:0]         span_sum;
    logic [9:0]         up_span_six;
    logic [11:0]        span_sum_eleven;
    logic [12:0]        span_sum_22;
    logic [3:0]         sizing;
    logic [16:0]        sizing_margin, sizing_operand, sizing_next;
    logic               divide_k, divide_start, divider_busy;
    logic [27:0]        dividend, quotient;
    logic [15:0]        divisor;
    logic               second;
    logic [10:0]        constant;
    logic [3:0]         bit_index;
    logic [4:0]         shifts;
    logic [29:0]        product;
    logic [9:0]         rounded;
    logic [5:0]         product_top;
    logic [12:0]        encoded;

    // read the word as sign x (2 count + 1) half steps
    assign error = error_sign ? $signed({1'b0, count, 1'b1}) : -$signed({1'b0, count, 1'b1});

    // size each ramp to about 12 steps: D = 1.5 / K
    // Each way of the probe ends on the first word 6 steps from its start,
    // after about 5.5 steps of phase and half a cycle late, so a way of n
    // cycles moves 5.5 / (n - 1/2) steps a cycle. The mean of the two rates
    // cancels a steady frequency error, which the sum of the two times
    // does not. With A = 2 n up - 1 and B = 2 n down - 1, K is
    // 5.5 (A + B) / (A B), and D rounds 3 A B / (11 (A + B)): the largest D
    // of 2 to 7 with 22 D (A + B) <= 6 A B + 11 (A + B), else 1, in 16 bits.
    // Near 1.5 steps a cycle the truncation of successive words alternates
    // and averages out, where near 1 step a cycle it repeats and can bias a
    // whole pair.
    assign up_span         = {up_cycles, 1'b0} - 7'd1;
    assign down_span       = {down_cycles, 1'b0} - 7'd1;
    assign span_sum        = 8'(up_span) + 8'(down_span);
    assign up_span_six     = {1'b0, up_span, 2'b00} + {2'b00, up_span, 1'b0};
    assign span_sum_eleven = {1'b0, span_sum, 3'b000} + {3'b000, span_sum, 1'b0} + {4'b0000, span_sum};
    assign span_sum_22     = {span_sum_eleven, 1'b0};

    // step the sizing on one adder
    always_comb begin
        if (sizing < 4'd7)
            sizing_operand = down_span[6 - 3'(sizing)] ? 17'(up_span_six) : 17'd0;
        else if (sizing == 4'd7)
            sizing_operand = 17'(span_sum_eleven);
        else if (sizing == 4'd8)
            sizing_operand = -17'({span_sum_22, 1'b0});
        else
            sizing_operand = -17'(span_sum_22);
    end
    assign sizing_next = (sizing < 4'd7 ? {sizing_margin[15:0], 1'b0} : sizing_margin) + sizing_operand;

    // divide for K first, then for 1/K, over the sum of D of the kept pairs
    assign dividend = divide_k ? 28'(total) << 2 : 28'(step_sum) << 22;
    assign divisor  = divide_k ? 16'(step_sum)   : total;

    serial_divider #(.WIDTH(28), .DIVISOR_WIDTH(16)) divider (
        .clk, .rst_n, .start(divide_start), .dividend, .divisor, .quotient, .busy(divider_busy)
    );

    // encode the normalised product as {shift, mantissa} with the mantissa rounded to 128..255
    // A product with no bit set from bit 8 up reads as a top of 0 and a mantissa of 0.
    assign constant    = second ? KI_CONSTANT : KP_CONSTANT;
    assign rounded     = product[TOP_BIT] ? (10'(product[TOP_BIT:TOP_BIT-8]) + 10'd1) >> 1 : 10'd0;
    assign product_top = product[TOP_BIT] ? 6'(TOP_BIT) - 6'(shifts) : 6'd0;
    assign encoded     = rounded == 10'd256
                       ? {5'(6'(second ? 36 : 27) + 6'd7 - product_top - 6'd1), 8'd128}
                       : {5'(6'(second ? 36 : 27) + 6'd7 - product_top), rounded[7:0]};

    // Ki is read straight from the encoder, which holds it from the last
    // encode to the cycle of gain_load, when the register block takes it.
    assign ki_calibrated = encoded;

    // control and results
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step           <= IDLE;
            hold           <= 1'b0;
            offset         <= '0;
            busy           <= 1'b0;
            done           <= 1'b0;
            failed         <= 1'b0;
            calibrated_k   <= '0;
            gain_load      <= 1'b0;
            gain_default   <= 1'b0;
            divide_start   <= 1'b0;
        end else if (abort) begin
            step         <= IDLE;
            hold         <= 1'b0;
            offset       <= '0;
            busy         <= 1'b0;
            done         <= 1'b0;
            gain_load    <= 1'b0;
            gain_default <= 1'b0;
            divide_start <= 1'b0;
        end else begin
            done         <= 1'b0;
            gain_load    <= 1'b0;
            gain_default <= 1'b0;
            divide_start <= 1'b0;

            case (step)
                IDLE: if (start) begin
                    busy <= 1'b1;
                    step <= SETTLE;
                end

                // wait until the error has stayed within +-3 steps for 16 cycles
                SETTLE: begin
                    if (settled) begin
                        hold   <= 1'b1;
                        offset <= 5'sd1;
                        step   <= PROBE;
                    end else if (cycles == 9'(SETTLE_LIMIT)) begin
                        step <= FINISH;
                    end
                end

                // ramp one LSB up, then down, and time six steps of phase each way
                // The word at cycle i + 2 shows i cycles of the ramp.
                PROBE: if (valid) begin
                    if (cycles > 9'd2 && (saturated || cycles == 9'd34
                                          || (probe_down ? 8'(error) - 8'(reference)
                                                         : 8'(reference) - 8'(error)) >= 8'sd12)) begin
                        if (!probe_down) begin
                            offset <= -5'sd1;
                        end else begin
                            hold   <= 1'b0;
                            offset <= '0;
                            step   <= CLOSE;
                        end
                    end
                end

                // close the loop until the error is back within +-1 step
                // The first visit also sizes the ramps, which takes 15 cycles.
                CLOSE: if ((window_run >= 4'd4 || cycles == 9'(CLOSE_LIMIT)) && down_cycles == 6'd0) begin
                    hold   <= 1'b1;
                    offset <= reverse ? -5'($signed({2'b00, step_size}))
                                      : 5'($signed({2'b00, step_size}));
                    step   <= RAMP;
                end

                // ramp up by D for 8 cycles and down by D for 8
                // The words at cycles 3 to 18 show the 16 ramp cycles. The pair
                // is the second-half sum less the first-half sum of the down
                // ramp, less the same of the up ramp, which cancels a steady
                // frequency error and reads 64 K D half steps. Every other
                // pair ramps down first, so the truncation of the words
                // differs between pairs and averages out.
                RAMP: if (valid) begin
                    if (cycles == 9'(RAMP_CYCLES))
                        offset <= -offset;
                    if (cycles == 9'(2 * RAMP_CYCLES)) begin
                        hold   <= 1'b0;
                        offset <= '0;
                    end
                    if (cycles == 9'd19) begin
                        if ((!pair_saturated && usable == 3'(PAIRS - 1)) || attempts == 3'(ATTEMPTS - 1))
                            step <= DIVIDE_START;
                        else
                            step <= CLOSE;
                    end
                end

                // divide once at least one pair is usable
                DIVIDE_START: begin
                    if (usable == 3'd0 || total <= 16'sd0) begin
                        step <= FINISH;
                    end else begin
                        divide_start <= 1'b1;
                        step         <= DIVIDE_K;
                    end
                end

                DIVIDE_K: if (!divide_start && !divider_busy) begin
                    calibrated_k <= quotient[15:0];
                    divide_start <= 1'b1;
                    step         <= DIVIDE_RECIPROCAL;
                end

                DIVIDE_RECIPROCAL: if (!divide_start && !divider_busy) begin
                    if (quotient < RECIPROCAL_LOW || quotient > RECIPROCAL_HIGH)
                        step <= FINISH;
                    else
                        step <= MULTIPLY;
                end

                // scale 1/K to Kp = alpha / K, then Ki = alpha Kp / (4 zeta^2), a bit a cycle
                MULTIPLY: if (bit_index == 4'd0)
                    step <= NORMALISE;

                // shift the product up until its top bit is set, at most to bit 8
                NORMALISE: if (product[TOP_BIT] || shifts == 5'(TOP_BIT - 8))
                    step <= ENCODE;

                ENCODE: begin
                    if (!second) begin
                        step          <= MULTIPLY;
                    end else begin
                        gain_load     <= 1'b1;
                        failed        <= 1'b0;
                        busy          <= 1'b0;
                        done          <= 1'b1;
                        step          <= IDLE;
                    end
                end

                // keep the reset gains and report the failure
                FINISH: begin
                    hold         <= 1'b0;
                    offset       <= '0;
                    gain_default <= 1'b1;
                    failed       <= 1'b1;
                    busy         <= 1'b0;
                    done         <= 1'b1;
                    step         <= IDLE;
                end

                default: step <= IDLE;
            endcase
        end
    end

    // measure the probe and the ramps, then work out the gains
    // These registers are cleared at the start of every calibration or written
    // before they are read, so they need no reset. Kp is taken by the register
    // block only with gain_load.
    always_ff @(posedge clk) begin
        if (valid)
            cycles <= cycles + 9'd1;

        case (step)
            IDLE: if (start && !abort) begin
                step_size   <= 3'd1;
                reverse     <= 1'b0;
                up_cycles   <= '0;
                down_cycles <= '0;
                probe_down  <= 1'b0;
                cycles      <= '0;
                usable      <= '0;
                attempts    <= '0;
                step_sum    <= '0;
                total       <= '0;
            end

            SETTLE: if (settled)
                cycles <= 9'd1;

            PROBE: if (valid) begin
                if (cycles == 9'd2)
                    reference <= error;
                if (cycles > 9'd2 && (saturated || cycles == 9'd34
                                      || (probe_down ? 8'(error) - 8'(reference)
                                                     : 8'(reference) - 8'(error)) >= 8'sd12)) begin
                    cycles <= 9'd1;
                    if (!probe_down) begin
                        up_cycles  <= 6'(cycles - 9'd2);
                        probe_down <= 1'b1;
                    end else begin
                        down_cycles   <= 6'(cycles - 9'd2);
                        cycles        <= '0;
                        window_run    <= '0;
                        sizing        <= '0;
                        sizing_margin <= '0;
                    end
                end
            end

            CLOSE: begin
                // size the ramps from the probe once: the product a bit a
                // cycle, then the rest of the target, then D = 2 to 7 in turn
                // while the target less 22 D (A + B) stays at or above zero
                if (down_cycles != 6'd0) begin
                    sizing        <= sizing + 4'd1;
                    sizing_margin <= sizing < 4'd8 ? {1'b0, sizing_next[15:0]} : sizing_next;
                    if (sizing >= 4'd9 && !sizing_margin[16])
                        step_size <= 3'(sizing - 4'd7);
                    if (sizing == 4'd8)
                        step_size <= 3'd1;
                    if (sizing == 4'd14) begin
                        up_cycles   <= '0;
                        down_cycles <= '0;
                    end
                end
                if (valid)
                    window_run <= count == 5'd0 && !saturated ? window_run + 4'd1 : 4'd0;
                if ((window_run >= 4'd4 || cycles == 9'(CLOSE_LIMIT)) && down_cycles == 6'd0) begin
                    cycles         <= 9'd1;
                    pair_sum       <= '0;
                    pair_saturated <= 1'b0;
                end
            end

            RAMP: if (valid) begin
                if (cycles >= 9'd3 && cycles <= 9'd18) begin
                    pair_saturated <= pair_saturated || saturated;
                    if (((cycles >= 9'd3 && cycles <= 9'd6) || cycles >= 9'd15) != reverse)
                        pair_sum <= pair_sum + 16'(error);
                    else
                        pair_sum <= pair_sum - 16'(error);
                end
                if (cycles == 9'd19) begin
                    attempts <= attempts + 3'd1;
                    reverse  <= !reverse;
                    if (!pair_saturated) begin
                        total    <= total + pair_sum;
                        usable   <= usable + 3'd1;
                        step_sum <= step_sum + 5'(step_size);
                    end else if (step_size != 3'd1) begin
                        // shrink the ramps after a saturated pair
                        step_size <= step_size - 3'd1;
                    end
                    cycles     <= '0;
                    window_run <= '0;
                end
            end

            DIVIDE_START: begin
                divide_k <= 1'b1;
                second   <= 1'b0;
            end

            DIVIDE_K: if (!divide_start && !divider_busy)
                divide_k <= 1'b0;

            DIVIDE_RECIPROCAL: begin
                product   <= '0;
                bit_index <= 4'd10;
            end

            // add the quotient for each set bit of the constant, top bit first
            MULTIPLY: begin
                product   <= {product[28:0], 1'b0} + (constant[bit_index] ? 30'(quotient) : 30'd0);
                bit_index <= bit_index - 4'd1;
                shifts    <= '0;
            end

            NORMALISE: if (!product[TOP_BIT] && shifts != 5'(TOP_BIT - 8)) begin
                product <= {product[28:0], 1'b0};
                shifts  <= shifts + 5'd1;
            end

            ENCODE: if (!second) begin
                kp_calibrated <= encoded;
                second        <= 1'b1;
                product       <= '0;
                bit_index     <= 4'd10;
            end

            default: ;
        endcase
    end

endmodule
