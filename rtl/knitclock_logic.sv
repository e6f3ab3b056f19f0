// knitclock loop logic
`timescale 1ps/1ps

module knitclock_logic #(
    // 1 only in images for decks that start the bias filter at its settled charge
    parameter bit BIAS_SETTLED = 1'b0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] tdc_word,
    input  logic        tdc_sign,
    input  logic        tdc_up,
    input  logic        tdc_dn,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        write,
    output logic [3:0]  band,
    output logic [6:0]  fine,
    output logic        restart,
    output logic [4:0]  m,
    output logic        lock,
    output logic [15:0] rdata,
    output logic        filter_boost,
    output logic        filter_bypass
);

    logic               reset_n;
    logic [15:0]        word_captured;
    logic               sign_captured, up_captured, dn_captured, comparison_open;
    logic [4:0]         count;
    logic               error_sign, saturated;
    logic               restart_boundary, released;

    logic               track, acquire, automatic_mode, preset_write, channel_write;
    logic [4:0]         channel;
    logic [3:0]         band_preset;
    logic [6:0]         fine_preset;
    logic [15:0]        fraction_preset;
    logic [12:0]        kp, ki, kp_acquire, ki_acquire;
    logic signed [31:0] integrator;

    logic [3:0]         state;
    logic               sequence_restart_request, search_start, calibration_start, abort;
    logic               settled, tracking, bias_ready;
    logic [3:0]         search_band;
    logic [6:0]         search_code;
    logic               search_load, search_restart_request, search_fine_phase, search_busy, search_done;
    logic               hold;
    logic signed [4:0]  offset;
    logic               calibration_busy, calibration_done, calibration_failed;
    logic [15:0]        calibrated_k;
    logic [12:0]        kp_calibrated, ki_calibrated;
    logic               gain_load, gain_default;
    logic               lock_enable, loss;
    logic               filter_enable, filter_gear, filter_load;
    logic [6:0]         filter_preset;
    logic [15:0]        filter_fraction;

    reset_synchroniser reset_sync (
        .clk        (clk),
        .rst_n      (rst_n),
        .rst_n_sync (reset_n)
    );

    // capture the detector on the falling edge
    // The word settles within 0.3 ns of the later detector edge, so sampling
    // half a period after the reference edge needs no clock-tree timing. Nothing
    // reads these flops before a release, so they take no reset.
    always_ff @(negedge clk) begin
        word_captured <= tdc_word;
        sign_captured <= tdc_sign;
        up_captured   <= tdc_up;
        dn_captured   <= tdc_dn;
    end

    // register the open-comparison flag
    // up and dn are asynchronous to the logic, so their captures pass this
    // stage before any use and reach only the saturation flag, one cycle
    // after the word they belong to.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            comparison_open <= 1'b0;
        else
            comparison_open <= up_captured || dn_captured;
    end

    word_decoder decoder (
        .word       (word_captured),
        .sign       (sign_captured),
        .open       (comparison_open),
        .count      (count),
        .error_sign (error_sign),
        .saturated  (saturated)
    );

    // hold or release the dividers
    // A kit flop on the buffered reference retimes restart at the analog
    // boundary, so the dividers follow it one cycle late. restart_boundary
    // mirrors that flop. The first word after a release is taken before the
    // first comparison, so every user of the words starts one cycle after it.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            restart          <= 1'b1;
            restart_boundary <= 1'b1;
            released         <= 1'b0;
        end else begin
            restart          <= automatic_mode ? sequence_restart_request || search_restart_request : !track;
            restart_boundary <= restart;
            released         <= !restart_boundary && (automatic_mode || track);
        end
    end

    // pass the channel only while the dividers are held
    // Both restart and its boundary mirror must be high, so m changes at
    // least a cycle after the boundary flop holds the dividers and a cycle
    // before it releases them.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            m <= 5'd16;
        else if (restart && restart_boundary)
            m <= channel;
    end

    // register the band with the fine code
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            band <= 4'd8;
        else
            band <= automatic_mode ? search_band : band_preset;
    end

    // steer the filter from the sequencer or the manual bits
    assign filter_enable   = automatic_mode ? released && (state == 4'd4 || state == 4'd5 || tracking)
                                            : released;
    assign filter_gear     = automatic_mode ? state == 4'd4 || state == 4'd5 : acquire;
    assign filter_load     = automatic_mode ? search_load : !track || preset_write;
    assign filter_preset   = automatic_mode ? search_code : fine_preset;
    assign filter_fraction = automatic_mode ? 16'd0 : fraction_preset;
    assign lock_enable     = released && (automatic_mode ? tracking : track);

    loop_filter filter (
        .clk                 (clk),
        .rst_n               (reset_n),
        .enable              (filter_enable),
        .count               (count),
        .sign                (error_sign),
        .hold                (automatic_mode && hold),
        .offset              (offset),
        .gear                (filter_gear),
        .kp_mantissa         (kp[7:0]),
        .kp_shift            (kp[12:8]),
        .ki_mantissa         (ki[7:0]),
        .ki_shift            (ki[12:8]),
        .kp_acquire_mantissa (kp_acquire[7:0]),
        .kp_acquire_shift    (kp_acquire[12:8]),
        .ki_acquire_mantissa (ki_acquire[7:0]),
        .ki_acquire_shift    (ki_acquire[12:8]),
        .preset_load         (filter_load),
        .preset              (filter_preset),
        .preset_fraction     (filter_fraction),
        .fine                (fine),
        .integrator          (integrator),
        .level               ()
    );

    startup_sequencer #(
        .BIAS_SETTLED (BIAS_SETTLED)
    ) sequencer (
        .clk               (clk),
        .rst_n             (reset_n),
        .automatic_mode    (automatic_mode),
        .channel_write     (channel_write),
        .valid             (released),
        .count             (count),
        .saturated         (saturated),
        .search_done       (search_done),
        .search_fine_phase (search_fine_phase),
        .calibration_done  (calibration_done),
        .lock              (lock),
        .loss              (loss),
        .state             (state),
        .restart_request   (sequence_restart_request),
        .search_start      (search_start),
        .calibration_start (calibration_start),
        .abort             (abort),
        .settled           (settled),
        .tracking          (tracking),
        .filter_boost      (filter_boost),
        .filter_bypass     (filter_bypass),
        .bias_ready        (bias_ready)
    );

    band_search search (
        .clk             (clk),
        .rst_n           (reset_n),
        .start           (search_start),
        .abort           (abort),
        .valid           (released),
        .count           (count),
        .error_sign      (error_sign),
        .band            (search_band),
        .code            (search_code),
        .load            (search_load),
        .restart_request (search_restart_request),
        .fine_phase      (search_fine_phase),
        .busy            (search_busy),
        .done            (search_done)
    );

    gain_calibration calibration (
        .clk           (clk),
        .rst_n         (reset_n),
        .start         (calibration_start),
        .abort         (abort),
        .valid         (released),
        .count         (count),
        .error_sign    (error_sign),
        .saturated     (saturated),
        .settled       (settled),
        .hold          (hold),
        .offset        (offset),
        .busy          (calibration_busy),
        .done          (calibration_done),
        .failed        (calibration_failed),
        .calibrated_k  (calibrated_k),
        .kp_calibrated (kp_calibrated),
        .ki_calibrated (ki_calibrated),
        .gain_load     (gain_load),
        .gain_default  (gain_default)
    );

    lock_detector lock_detect (
        .clk        (clk),
        .rst_n      (reset_n),
        .enable     (lock_enable),
        .count      (count),
        .error_sign (error_sign),
        .saturated  (saturated),
        .lock       (lock),
        .loss       (loss)
    );

    register_block registers (
        .clk                (clk),
        .rst_n              (reset_n),
        .addr               (addr),
        .wdata              (wdata),
        .write              (write),
        .rdata              (rdata),
        .track              (track),
        .acquire            (acquire),
        .automatic_mode     (automatic_mode),
        .channel            (channel),
        .channel_write      (channel_write),
        .band               (band_preset),
        .fine_preset        (fine_preset),
        .fraction_preset    (fraction_preset),
        .preset_write       (preset_write),
        .kp                 (kp),
        .ki                 (ki),
        .kp_acquire         (kp_acquire),
        .ki_acquire         (ki_acquire),
        .gain_load          (gain_load),
        .gain_default       (gain_default),
        .kp_calibrated      (kp_calibrated),
        .ki_calibrated      (ki_calibrated),
        .calibrated_k       (calibrated_k),
        .calibration_failed (calibration_failed),
        .bias_ready         (bias_ready),
        .lock               (lock),
        .state              (state),
        .fine               (fine),
        .restart            (restart),
        .integrator         (integrator)
    );

endmodule
