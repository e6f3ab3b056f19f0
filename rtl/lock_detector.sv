// Lock detector
`timescale 1ps/1ps

module lock_detector #(
    parameter int LOCK_CYCLES      = 32,
    parameter int SATURATED_CYCLES = 16,
    parameter int SLOPE_CYCLES     = 64
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [4:0] count,
    input  logic       error_sign,
    input  logic       saturated,
    output logic       lock,
    output logic       loss
);

    logic [5:0] window_run;
    logic [4:0] saturated_run;
    logic [6:0] sign_run;
    logic       last_sign;
    logic       in_window, saturation_loss, slope_loss;

    // window of +-3 steps
    // Count 2 reads as 2.5 steps and count 3 as 3.5, so the window is count 2.
    assign in_window = !saturated && count <= 5'd2;

    // The slope rule counts words outside the window on one side. Runs of one
    // sign last up to about 17 cycles in steady lock, and inside the window a
    // run can last longer still while the integrator settles after a phase
    // step, so words inside the window end the run.
    assign saturation_loss = saturated && saturated_run == 5'(SATURATED_CYCLES - 1);
    assign slope_loss      = !in_window && error_sign == last_sign && sign_run == 7'(SLOPE_CYCLES - 1);

    // count the runs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_run    <= '0;
            saturated_run <= '0;
            sign_run      <= '0;
            last_sign     <= 1'b0;
            lock          <= 1'b0;
            loss          <= 1'b0;
        end else if (!enable) begin
            window_run    <= '0;
            saturated_run <= '0;
            sign_run      <= '0;
            lock          <= 1'b0;
            loss          <= 1'b0;
        end else begin
            last_sign <= error_sign;
            loss      <= saturation_loss || slope_loss;

            if (!in_window || saturation_loss || slope_loss)
                window_run <= '0;
            else if (window_run != 6'(LOCK_CYCLES))
                window_run <= window_run + 6'd1;

            if (!saturated || saturation_loss)
                saturated_run <= '0;
            else
                saturated_run <= saturated_run + 5'd1;

            if (in_window || slope_loss)
                sign_run <= 7'd0;
            else if (error_sign != last_sign || sign_run == 7'd0)
                sign_run <= 7'd1;
            else
                sign_run <= sign_run + 7'd1;

            // assert after the in-window run, drop on a loss
            if (saturation_loss || slope_loss)
                lock <= 1'b0;
            else if (in_window && window_run == 6'(LOCK_CYCLES - 1))
                lock <= 1'b1;
        end
    end

endmodule
