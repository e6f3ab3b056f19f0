// Reference gain calibration with parallel dividers and products
`timescale 1ps/1ps

module gain_calibration_reference #(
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
        IDLE, SETTLE, PROBE, CLOSE, RAMP, DIVIDE_START, DIVIDE, MULTIPLY, ENCODE, FINISH
    } step_t;

    // window of K in 1/K with 16 fractional bits: 0.25 to 1.6
    localparam logic [27:0] RECIPROCAL_LOW  = 28'd40960;
    localparam logic [27:0] RECIPROCAL_HIGH = 28'd262144;
    // alpha = 205 / 2^11 and alpha^2 / (4 zeta^2) = 1165 / 2^20
    localparam logic [10:0] KP_CONSTANT = 11'd205;
    localparam logic [10:0] KI_CONSTANT = 11'd1165;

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
    logic [15:0]        sizing_target;
    logic [2:0]         ramp_step;
    logic [27:0]        reciprocal_dividend, k_dividend, divisor_steps, divisor_total;
    logic [27:0]        reciprocal, k_quotient;
    logic               divide_start, reciprocal_busy, k_busy;
    logic [29:0]        kp_product, ki_product;

    // read the word as sign x (2 count + 1) half steps
    assign error = error_sign ? $signed({1'b0, count, 1'b1}) : -$signed({1'b0, count, 1'b1});

    // encode a product as {shift, mantissa} with the mantissa rounded to 128..255
    function automatic logic [12:0] encode(input logic [29:0] product, input int unsigned base);
        int unsigned top;
        logic [9:0]  rounded;
        top = 0;
        for (int i = 8; i < 30; i++)
            if (product[i])
                top = i;
        rounded = 10'((product >> (top - 8)) + 30'd1) >> 1;
        if (rounded == 10'd256) begin
            rounded = 10'd128;
            top     = top + 1;
        end
        return {5'(base + 7 - top), rounded[7:0]};
    endfunction

    // size each ramp to about 12 steps: D = 1.5 / K
    // Each way of the probe ends on the first word 6 steps from its start,
    // after about 5.5 steps of phase and half a cycle late, so a way of n
    // cycles moves 5.5 / (n - 1/2) steps a cycle. The mean of the two rates
    // cancels a steady frequency error, which the sum of the two times
    // does not. With A = 2 n up - 1 and B = 2 n down - 1, K is
    // 5.5 (A + B) / (A B), and D rounds 3 A B / (11 (A + B)).
    // Near 1.5 steps a cycle the truncation of successive words alternates
    // and averages out, where near 1 step a cycle it repeats and can bias a
    // whole pair.
    assign up_span       = {up_cycles, 1'b0} - 7'd1;
    assign down_span     = {down_cycles, 1'b0} - 7'd1;
    assign span_sum      = 8'(up_span) + 8'(down_span);
    assign sizing_target = 16'(6 * up_span * down_span) + 16'(11 * span_sum);

    always_comb begin
        ramp_step = 3'd1;
        for (int k = 2; k <= 7; k++)
            if (16'(22 * k) * 16'(span_sum) <= sizing_target)
                ramp_step = 3'(k);
    end

    // divide for 1/K and for K, over the sum of D of the kept pairs
    assign divisor_steps       = 28'(step_sum);
    assign reciprocal_dividend = divisor_steps << 22;
    assign k_dividend          = 28'(total) << 2;
    assign divisor_total       = 28'(total);

    serial_divider_reference #(.WIDTH(28)) reciprocal_divider (
        .clk, .rst_n, .start(divide_start), .dividend(reciprocal_dividend),
        .divisor(divisor_total), .quotient(reciprocal), .busy(reciprocal_busy)
    );

    serial_divider_reference #(.WIDTH(28)) k_divider (
        .clk, .rst_n, .start(divide_start), .dividend(k_dividend),
        .divisor(divisor_steps), .quotient(k_quotient), .busy(k_busy)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step           <= IDLE;
            cycles         <= '0;
            window_run     <= '0;
            step_size      <= 3'd1;
            usable         <= '0;
            attempts       <= '0;
            step_sum       <= '0;
            reference      <= '0;
            pair_sum       <= '0;
            total          <= '0;
            pair_saturated <= 1'b0;
            reverse        <= 1'b0;
            up_cycles      <= '0;
            down_cycles    <= '0;
            probe_down     <= 1'b0;
            hold           <= 1'b0;
            offset         <= '0;
            busy           <= 1'b0;
            done           <= 1'b0;
            failed         <= 1'b0;
            calibrated_k   <= '0;
            kp_calibrated  <= '0;
            ki_calibrated  <= '0;
            gain_load      <= 1'b0;
            gain_default   <= 1'b0;
            divide_start   <= 1'b0;
            kp_product     <= '0;
            ki_product     <= '0;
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
            if (valid)
                cycles <= cycles + 9'd1;

            case (step)
                IDLE: if (start) begin
                    busy         <= 1'b1;
                    step_size    <= 3'd1;
                    reverse      <= 1'b0;
                    up_cycles    <= '0;
                    down_cycles  <= '0;
                    probe_down   <= 1'b0;
                    cycles       <= '0;
                    usable       <= '0;
                    attempts     <= '0;
                    step_sum     <= '0;
                    total        <= '0;
                    step         <= SETTLE;
                end

                // wait until the error has stayed within +-3 steps for 16 cycles
                SETTLE: begin
                    if (settled) begin
                        hold   <= 1'b1;
                        offset <= 5'sd1;
                        cycles <= 9'd1;
                        step   <= PROBE;
                    end else if (cycles == 9'(SETTLE_LIMIT)) begin
                        step <= FINISH;
                    end
                end

                // ramp one LSB up, then down, and time six steps of phase each way
                // The word at cycle i + 2 shows i cycles of the ramp.
                PROBE: if (valid) begin
                    if (cycles == 9'd2)
                        reference <= error;
                    if (cycles > 9'd2 && (saturated || cycles == 9'd34
                                          || (probe_down ? 8'(error) - 8'(reference)
                                                         : 8'(reference) - 8'(error)) >= 8'sd12)) begin
                        cycles <= 9'd1;
                        if (!probe_down) begin
                            up_cycles  <= 6'(cycles - 9'd2);
                            offset     <= -5'sd1;
                            probe_down <= 1'b1;
                        end else begin
                            down_cycles <= 6'(cycles - 9'd2);
                            hold        <= 1'b0;
                            offset      <= '0;
                            cycles      <= '0;
                            window_run  <= '0;
                            step        <= CLOSE;
                        end
                    end
                end

                // close the loop until the error is back within +-1 step
                CLOSE: begin
                    // take D from the probe once
                    if (down_cycles != 6'd0) begin
                        step_size   <= ramp_step;
                        up_cycles   <= '0;
                        down_cycles <= '0;
                    end
                    if (valid)
                        window_run <= count == 5'd0 && !saturated ? window_run + 4'd1 : 4'd0;
                    if (window_run >= 4'd4 || cycles == 9'(CLOSE_LIMIT)) begin
                        hold           <= 1'b1;
                        offset         <= reverse ? -5'($signed({2'b00, step_size}))
                                                  : 5'($signed({2'b00, step_size}));
                        cycles         <= 9'd1;
                        pair_sum       <= '0;
                        pair_saturated <= 1'b0;
                        step           <= RAMP;
                    end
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
                        step         <= DIVIDE;
                    end
                end

                DIVIDE: if (!divide_start && !reciprocal_busy && !k_busy) begin
                    calibrated_k <= k_quotient[15:0];
                    if (reciprocal < RECIPROCAL_LOW || reciprocal > RECIPROCAL_HIGH)
                        step <= FINISH;
                    else
                        step <= MULTIPLY;
                end

                // scale 1/K to Kp = alpha / K and Ki = alpha Kp / (4 zeta^2)
                MULTIPLY: begin
                    kp_product <= 30'(reciprocal) * 30'(KP_CONSTANT);
                    ki_product <= 30'(reciprocal) * 30'(KI_CONSTANT);
                    step       <= ENCODE;
                end

                ENCODE: begin
                    kp_calibrated <= encode(kp_product, 27);
                    ki_calibrated <= encode(ki_product, 36);
                    gain_load     <= 1'b1;
                    failed        <= 1'b0;
                    busy          <= 1'b0;
                    done          <= 1'b1;
                    step          <= IDLE;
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

endmodule
