// Band and fine search
`timescale 1ps/1ps

module band_search #(
    parameter int HOLD_CYCLES  = 4,
    parameter int WATCH_WORDS  = 24
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic       valid,
    input  logic [4:0] count,
    input  logic       error_sign,
    output logic [3:0] band,
    output logic [6:0] code,
    output logic       load,
    output logic       restart_request,
    output logic       fine_phase,
    output logic       busy,
    output logic       done
);

    typedef enum logic [2:0] {IDLE, SET, HOLD, WATCH, DECIDE, FINAL} step_t;

    localparam logic [6:0] MIDDLE = 7'd64;
    // half a band spacing above the middle, with a fine span of 1.5 spacings
    localparam logic [6:0] BETWEEN = 7'd106;

    step_t             step;
    logic [2:0]        trial;
    logic [2:0]        wait_count;
    logic [4:0]        words;
    logic [5:0]        fine_step;
    logic [6:0]        next_code;
    logic              retried, edge_low, edge_high;
    logic signed [6:0] recent [4];
    logic signed [8:0] recent_sum;
    logic signed [6:0] error;
    logic              slow;

    // read the word as sign x (2 count + 1) half steps
    assign error = error_sign ? $signed({1'b0, count, 1'b1}) : -$signed({1'b0, count, 1'b1});

    // decide on the last four words
    // With the detector reset at the release, a steady frequency error flips
    // the sign at most once, so the last words carry the decision.
    assign recent_sum = 9'(recent[0]) + 9'(recent[1]) + 9'(recent[2]) + 9'(recent[3]);
    assign slow       = recent_sum > 0 || (recent_sum == 0 && recent[0] > 0);

    // move to the next band once if the fine search ends at either end
    // A band chosen on the wrong side of the target leaves the fine code at
    // an end of its range, where the loop cannot settle.
    assign next_code = slow ? code + 7'(fine_step) : code - 7'(fine_step);
    assign edge_low  = next_code <= 7'd6 && band != 4'd0;
    assign edge_high = next_code >= 7'd121 && band != 4'd15;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step            <= IDLE;
            trial           <= '0;
            retried         <= 1'b0;
            band            <= 4'd8;
            code            <= MIDDLE;
            load            <= 1'b0;
            restart_request <= 1'b0;
            fine_phase      <= 1'b0;
            busy            <= 1'b0;
            done            <= 1'b0;
        end else if (abort) begin
            step            <= IDLE;
            load            <= 1'b0;
            restart_request <= 1'b0;
            busy            <= 1'b0;
            done            <= 1'b0;
        end else begin
            done <= 1'b0;
            case (step)
                IDLE: if (start) begin
                    step       <= SET;
                    trial      <= '0;
                    fine_phase <= 1'b0;
                    retried    <= 1'b0;
                    band       <= 4'd8;
                    code       <= MIDDLE;
                    busy       <= 1'b1;
                end

                // hold the dividers while the codes settle
                SET: begin
                    load            <= 1'b1;
                    restart_request <= 1'b1;
                    step            <= HOLD;
                end

                HOLD: if (wait_count == 3'(HOLD_CYCLES - 1)) begin
                    load            <= 1'b0;
                    restart_request <= 1'b0;
                    step            <= WATCH;
                end

                // watch the words after the release
                WATCH: if (valid && words == 5'(WATCH_WORDS - 1))
                    step <= DECIDE;

                DECIDE: begin
                    step  <= SET;
                    trial <= trial + 3'd1;
                    if (!fine_phase) begin
                        if (trial < 3'd3) begin
                            // keep the tried band bit if slow, then try the next bit
                            band[3 - trial]     <= slow;
                            band[2 - trial]     <= 1'b1;
                        end else if (trial == 3'd3) begin
                            // try between this band and the next
                            band[0] <= slow;
                            code    <= BETWEEN;
                        end else begin
                            if (slow && band != 4'd15)
                                band <= band + 4'd1;
                            code       <= MIDDLE;
                            fine_phase <= 1'b1;
                            trial      <= '0;
                        end
                    end else if (trial == 3'd4 && !retried && (edge_low || edge_high)) begin
                        band      <= edge_low ? band - 4'd1 : band + 4'd1;
                        code      <= MIDDLE;
                        retried   <= 1'b1;
                        trial     <= '0;
                    end else begin
                        code <= next_code;
                        if (trial == 3'd4)
                            step <= FINAL;
                    end
                end

                // restart once more at the result
                FINAL: begin
                    load            <= 1'b1;
                    restart_request <= 1'b1;
                    if (wait_count == 3'(HOLD_CYCLES)) begin
                        load            <= 1'b0;
                        restart_request <= 1'b0;
                        busy            <= 1'b0;
                        done            <= 1'b1;
                        step            <= IDLE;
                    end
                end

                default: step <= IDLE;
            endcase
        end
    end

    // count the waits, keep the last words and halve the fine step
    // These registers are set before every use, so they need no reset, and an
    // abort leaves them.
    always_ff @(posedge clk) begin
        if (!abort) begin
            case (step)
                SET: wait_count <= '0;

                HOLD: begin
                    wait_count <= wait_count + 3'd1;
                    if (wait_count == 3'(HOLD_CYCLES - 1))
                        words <= '0;
                end

                WATCH: if (valid) begin
                    recent[0] <= error;
                    for (int i = 1; i < 4; i++)
                        recent[i] <= recent[i-1];
                    words <= words + 5'd1;
                end

                DECIDE: begin
                    if (!fine_phase) begin
                        if (trial >= 3'd4)
                            fine_step <= 6'd32;
                    end else if (trial == 3'd4 && !retried && (edge_low || edge_high)) begin
                        fine_step <= 6'd32;
                    end else begin
                        fine_step  <= fine_step >> 1;
                        wait_count <= '0;
                    end
                end

                FINAL: wait_count <= wait_count + 3'd1;

                default: ;
            endcase
        end
    end

endmodule
