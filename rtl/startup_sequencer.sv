// Start-up sequencer
`timescale 1ps/1ps

module startup_sequencer #(
    parameter int BIAS_BOOST_CYCLES = 75,
    parameter int BIAS_WINDOW_CYCLES = 150,
    parameter bit BIAS_SETTLED = 1'b0,
    parameter int START_CYCLES   = 25,
    parameter int PULL_IN_LIMIT  = 256,
    parameter int SETTLE_LIMIT   = 1024,
    parameter int SETTLED_CYCLES = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       automatic_mode,
    input  logic       channel_write,
    input  logic       valid,
    input  logic [4:0] count,
    input  logic       saturated,
    input  logic       search_done,
    input  logic       search_fine_phase,
    input  logic       calibration_done,
    input  logic       lock,
    input  logic       loss,
    output logic [3:0] state,
    output logic       restart_request,
    output logic       search_start,
    output logic       calibration_start,
    output logic       abort,
    output logic       settled,
    output logic       tracking,
    output logic       filter_boost,
    output logic       filter_bypass,
    output logic       bias_ready
);

    // states, also read through STATUS
    localparam logic [3:0] MANUAL      = 4'd0;
    localparam logic [3:0] START       = 4'd1;
    localparam logic [3:0] BAND        = 4'd2;
    localparam logic [3:0] FINE        = 4'd3;
    localparam logic [3:0] PULL_IN     = 4'd4;
    localparam logic [3:0] CALIBRATE   = 4'd5;
    localparam logic [3:0] TRACK       = 4'd6;

    // bias window, none where the filter starts settled
    localparam int WINDOW = BIAS_SETTLED ? 0 : BIAS_WINDOW_CYCLES;
    localparam int BOOST  = BIAS_BOOST_CYCLES < WINDOW ? BIAS_BOOST_CYCLES : WINDOW;
    localparam int BIAS_WIDTH = $clog2(WINDOW + 2);

    logic [10:0]           cycles;
    logic [4:0]            window_run;
    logic                  sequence_restart;
    logic [BIAS_WIDTH-1:0] bias_cycles;

    // count the bias window from reset
    // rst_n is also the analog bias enable, so only a reset starts the window
    // again. A channel write, a loss of lock or manual mode leaves it running,
    // because none of them touches the bias.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_cycles   <= '0;
            bias_ready    <= WINDOW == 0;
            filter_boost  <= BOOST > 0;
            filter_bypass <= WINDOW > 0;
        end else if (!bias_ready) begin
            bias_cycles <= bias_cycles + 1'b1;
            if (bias_cycles == BIAS_WIDTH'(BOOST - 1))
                filter_boost <= 1'b0;
            if (bias_cycles == BIAS_WIDTH'(WINDOW - 1)) begin
                filter_bypass <= 1'b0;
                bias_ready    <= 1'b1;
            end
        end
    end

    // restart on a channel write or a loss of lock
    // A loss before the first lock in tracking also restarts, so a dead
    // oscillator runs the sequence again rather than waiting for ever.
    assign sequence_restart = channel_write
                           || (state == TRACK && (loss || (!lock && cycles == 11'(SETTLE_LIMIT))));

    assign tracking = state == TRACK;

    // count words within +-3 steps
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            window_run <= '0;
        else if (!valid || saturated || count > 5'd2)
            window_run <= '0;
        else if (window_run != 5'(SETTLED_CYCLES))
            window_run <= window_run + 5'd1;
    end

    assign settled = window_run == 5'(SETTLED_CYCLES);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state             <= START;
            cycles            <= '0;
            restart_request   <= 1'b1;
            search_start      <= 1'b0;
            calibration_start <= 1'b0;
            abort             <= 1'b0;
        end else begin
            search_start      <= 1'b0;
            calibration_start <= 1'b0;
            abort             <= 1'b0;
            cycles            <= cycles + 11'd1;

            if (!automatic_mode) begin
                state           <= MANUAL;
                restart_request <= 1'b0;
                abort           <= state != MANUAL;
            end else if (state == MANUAL || sequence_restart) begin
                state           <= START;
                cycles          <= '0;
                restart_request <= 1'b1;
                abort           <= 1'b1;
            end else begin
                case (state)
                    // wait for the ring and the bias window with the dividers held
                    // The count holds at its end until the window closes. From reset both
                    // waits run together, so a cold start takes the longer of the two.
                    START: if (cycles >= 11'(START_CYCLES - 1)) begin
                        cycles <= cycles;
                        if (bias_ready) begin
                            restart_request <= 1'b0;
                            search_start    <= 1'b1;
                            state           <= BAND;
                        end
                    end

                    BAND, FINE: begin
                        if (search_fine_phase)
                            state <= FINE;
                        if (search_done) begin
                            cycles <= '0;
                            state  <= PULL_IN;
                        end
                    end

                    // pull in with the acquisition gear
                    PULL_IN: if (settled || cycles == 11'(PULL_IN_LIMIT)) begin
                        calibration_start <= 1'b1;
                        cycles            <= '0;
                        state             <= CALIBRATE;
                    end

                    CALIBRATE: if (calibration_done) begin
                        cycles <= '0;
                        state  <= TRACK;
                    end

                    // settle with the tracking gains and hold lock
                    TRACK: if (lock)
                        cycles <= '0;

                    default: state <= START;
                endcase
            end
        end
    end

endmodule
