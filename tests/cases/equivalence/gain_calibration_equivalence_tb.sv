// Gain calibration equivalence
`timescale 1ps/1ps

// One calibration and its plant
// The ramp sizes of the hold episodes are kept four bits each, newest last.
// The plant moves the phase by -K x offset a cycle, two cycles late, while the
// calibration holds the filter, and rests at zero error while the loop is
// closed. Its drift and noise are indexed by the run, the hold episode and the
// cycle within it or since it ended, so both calibrations see the same words on the same ramps
// however long their other steps take.
module calibration_plant #(
    parameter bit REFERENCE = 1'b0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  int unsigned run,
    input  real         gain,
    input  real         drift,
    input  int unsigned settle_delay,
    input  int unsigned noise_seed,
    output logic        finished,
    output logic [15:0] calibrated_k,
    output logic [12:0] loaded_kp,
    output logic [12:0] loaded_ki,
    output logic        failed,
    output logic        gain_load,
    output logic        gain_default,
    output logic [63:0] episode_steps,
    output int unsigned episodes
);

    logic              start, hold, busy, done, settled, saturated, error_sign;
    logic [4:0]        count;
    logic [12:0]       kp_calibrated, ki_calibrated;
    logic signed [4:0] offset;
    logic signed [4:0] offset_late [2];
    real               phase;
    int unsigned       since_start, in_episode, closed_cycles;
    logic              was_hold;

    if (REFERENCE) begin : calibration
        gain_calibration_reference unit (
            .clk, .rst_n, .start, .abort(1'b0), .valid(1'b1), .count, .error_sign, .saturated,
            .settled, .hold, .offset, .busy, .done, .failed, .calibrated_k, .kp_calibrated,
            .ki_calibrated, .gain_load, .gain_default
        );
    end else begin : calibration
        gain_calibration unit (
            .clk, .rst_n, .start, .abort(1'b0), .valid(1'b1), .count, .error_sign, .saturated,
            .settled, .hold, .offset, .busy, .done, .failed, .calibrated_k, .kp_calibrated,
            .ki_calibrated, .gain_load, .gain_default
        );
    end

    // hash the run, episode and cycle into a noise value of -0.5 to 0.5 steps
    function automatic real noise(input int unsigned a, input int unsigned b, input int unsigned c);
        int unsigned h;
        h = (a * 32'd2654435761) ^ (b * 32'd40503) ^ (c * 32'd2246822519) ^ noise_seed;
        h = h ^ (h >> 15);
        h = h * 32'd2654435769;
        h = h ^ (h >> 13);
        return real'(h % 1000) / 1000.0 - 0.5;
    endfunction

    // read the phase as a detector word
    real magnitude;
    always @* begin
        magnitude  = phase < 0.0 ? -phase : phase;
        count      = magnitude >= 16.0 ? 5'd16 : 5'($rtoi(magnitude));
        error_sign = phase >= 0.0;
        saturated  = count == 5'd16;
        settled    = since_start >= settle_delay;
    end

    // move the phase and count the episodes
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase         <= 0.0;
            offset_late[0] <= '0;
            offset_late[1] <= '0;
            episode_steps  <= '0;
            in_episode    <= 0;
            closed_cycles <= 0;
            was_hold      <= 1'b0;
            episodes      <= 0;
            since_start   <= 0;
        end else begin
            since_start    <= since_start + 1;
            offset_late[0] <= offset;
            offset_late[1] <= offset_late[0];
            was_hold       <= hold;
            if (hold && !was_hold) begin
                episode_steps <= {episode_steps[59:0], 4'(offset < 0 ? -offset : offset)};
                episodes   <= episodes + 1;
                in_episode <= 0;
                phase      <= noise(run, episodes + 1, 0);
            end else if (hold) begin
                in_episode <= in_episode + 1;
                phase      <= phase - gain * real'(offset_late[1]) + drift
                              + 0.3 * noise(run, episodes, in_episode + 1);
            end else begin
                // settle to within a step, with an odd word now and then
                if (was_hold)
                    closed_cycles <= 1;
                else
                    closed_cycles <= closed_cycles + 1;
                phase <= noise(run, 100 + episodes, was_hold ? 0 : closed_cycles) * 1.6;
            end
        end
    end

    // keep the gains as the register block takes them
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            loaded_kp <= '0;
            loaded_ki <= '0;
        end else if (gain_load) begin
            loaded_kp <= kp_calibrated;
            loaded_ki <= ki_calibrated;
        end
    end

    // start a calibration after each reset and wait for its result
    always begin
        start    = 1'b0;
        finished = 1'b0;
        wait (rst_n);
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        while (!done) @(negedge clk);
        finished = 1'b1;
        wait (!rst_n);
    end

endmodule

module gain_calibration_equivalence_tb;

    int unsigned runs = 3000;
    int unsigned seed = 1;
    int unsigned mismatches = 0;
    int unsigned loaded = 0, defaulted = 0;
    int unsigned cycles_new = 0, cycles_reference = 0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    int unsigned run = 0;
    real         gain, drift;
    int unsigned settle_delay, noise_seed;

    logic        finished_new, finished_reference;
    logic [15:0] k_new, k_reference;
    logic [12:0] kp_new, kp_reference, ki_new, ki_reference;
    logic        failed_new, failed_reference;
    logic        load_new, load_reference, default_new, default_reference;
    logic [63:0] steps_new, steps_reference;
    int unsigned episodes_new, episodes_reference;
    logic        seen_load_new, seen_load_reference, seen_default_new, seen_default_reference;

    calibration_plant #(.REFERENCE(1'b0)) plant_new (
        .clk, .rst_n, .run, .gain, .drift, .settle_delay, .noise_seed,
        .finished(finished_new), .calibrated_k(k_new), .loaded_kp(kp_new),
        .loaded_ki(ki_new), .failed(failed_new), .gain_load(load_new),
        .gain_default(default_new), .episode_steps(steps_new), .episodes(episodes_new)
    );

    calibration_plant #(.REFERENCE(1'b1)) plant_reference (
        .clk, .rst_n, .run, .gain, .drift, .settle_delay, .noise_seed,
        .finished(finished_reference), .calibrated_k(k_reference), .loaded_kp(kp_reference),
        .loaded_ki(ki_reference), .failed(failed_reference), .gain_load(load_reference),
        .gain_default(default_reference), .episode_steps(steps_reference), .episodes(episodes_reference)
    );

    always #2000 clk = !clk;

    // note which gains each calibration loaded
    always @(posedge clk) begin
        if (load_new) seen_load_new <= 1'b1;
        if (default_new) seen_default_new <= 1'b1;
        if (load_reference) seen_load_reference <= 1'b1;
        if (default_reference) seen_default_reference <= 1'b1;
    end

    initial begin
        void'($value$plusargs("runs=%d", runs));
        void'($value$plusargs("seed=%d", seed));
        $display("gain calibration equivalence: %0d calibrations, seed %0d", runs, seed);
        void'($urandom(seed));

        for (run = 0; run < runs; run++) begin
            // draw the fine gain, drift, settling and noise of this run
            // Gains of 0.15 to 1.9 LSB steps reach both sides of the window.
            gain         = 0.15 + 1.75 * real'($urandom % 10000) / 10000.0;
            drift        = 0.2 * (real'($urandom % 10000) / 10000.0 - 0.5);
            settle_delay = ($urandom % 50 == 0) ? 1000 : $urandom % 40;
            noise_seed   = $urandom;
            seen_load_new = 1'b0; seen_default_new = 1'b0;
            seen_load_reference = 1'b0; seen_default_reference = 1'b0;

            // reset both, then wait until both have finished
            rst_n = 1'b0;
            #4000 rst_n = 1'b1;
            fork
                while (!finished_new) begin @(posedge clk); cycles_new++; end
                while (!finished_reference) begin @(posedge clk); cycles_reference++; end
            join
            repeat (2) @(posedge clk);

            // compare the results and the ramp sizes
            if (seen_load_new) loaded++;
            if (seen_default_new) defaulted++;
            if (k_new !== k_reference || kp_new !== kp_reference || ki_new !== ki_reference
                || failed_new !== failed_reference || seen_load_new !== seen_load_reference
                || seen_default_new !== seen_default_reference || episodes_new != episodes_reference
                || steps_new !== steps_reference
                || ^{k_new, kp_new, ki_new, failed_new, steps_new} === 1'bx) begin
                mismatches++;
                if (mismatches <= 5)
                    $display("mismatch in run %0d (gain %.3f): K %0d/%0d Kp %h/%h Ki %h/%h failed %b/%b episodes %0d/%0d steps %h/%h",
                             run, gain, k_new, k_reference, kp_new, kp_reference, ki_new, ki_reference,
                             failed_new, failed_reference, episodes_new, episodes_reference, steps_new, steps_reference);
            end
            if (run % 500 == 499)
                $display("  %0d calibrations compared", run + 1);
            @(negedge clk);
        end
        $display("loaded %0d defaulted %0d cycles %0d reference_cycles %0d", loaded, defaulted,
                 cycles_new, cycles_reference);
        $display("runs %0d mismatches %0d", runs, mismatches);
        $finish;
    end

endmodule
