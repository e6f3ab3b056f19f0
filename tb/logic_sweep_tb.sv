// Cold-start sweep testbench
`timescale 1ps/1ps

module logic_sweep_tb;

    localparam int PERIOD = 4000;

    logic clk = 1'b0;
    always #(PERIOD / 2) clk = !clk;

    logic        rst_n = 1'b1;
    logic [15:0] tdc_word;
    logic        tdc_sign, tdc_up, tdc_dn;
    logic [3:0]  addr = '0;
    logic [15:0] wdata = '0;
    logic        write = 1'b0;
    logic [3:0]  band;
    logic [6:0]  fine;
    logic        restart, lock;
    logic [4:0]  m;
    logic [15:0] rdata;
    logic        filter_boost, filter_bypass;

    knitclock_logic top (
        .clk, .rst_n, .tdc_word, .tdc_sign, .tdc_up, .tdc_dn, .addr, .wdata, .write,
        .band, .fine, .restart, .m, .lock, .rdata, .filter_boost, .filter_bypass
    );

    loop_plant plant (
        .reference(clk), .band, .fine, .restart, .m, .filter_boost, .filter_bypass,
        .tdc_word, .tdc_sign, .tdc_up, .tdc_dn
    );

    int passed = 0;
    int failed = 0;

    // worst figures of one group of cold starts
    real worst_lock_us, worst_phase_ps, worst_k_error;
    int  bad_runs, runs;

    // least ramp step of the pairs kept, and the least a group accepts (0 for any)
    // Step 4 of the calibration is its ramp, named by number because the
    // enumeration is local to the module.
    int least_kept_step = 0;
    int least_step_allowed = 0;
    always @(posedge clk)
        if (top.calibration.step == 4 && top.calibration.valid && top.calibration.cycles == 9'd19
            && !top.calibration.pair_saturated
            && (least_kept_step == 0 || int'(top.calibration.step_size) < least_kept_step))
            least_kept_step = int'(top.calibration.step_size);

    task automatic register_access(input int address, input int data, input bit write_it, output int read);
        @(negedge clk);
        addr  = 4'(address);
        wdata = 16'(data);
        write = write_it;
        @(posedge clk);
        #100;
        write = 1'b0;
        read  = rdata;
    endtask

    // one cold start, judged as in the closed-loop testbench
    // The lock time counts from enable, the rise of rst_n.
    task automatic cold_start(input int channel, input real latency);
        int  cycles, data, releases_before;
        real start_ps, lock_us, phase_ps, k_true, k_read, k_error;
        bit  bad, refused;
        plant.latency_ps = latency;
        least_kept_step = 0;
        releases_before = plant.early_releases;
        #333;
        rst_n = 1'b0;
        #1000;
        rst_n = 1'b1;
        start_ps = $realtime;
        repeat (2) @(posedge clk);
        register_access(1, channel, 1'b1, data);
        cycles = 0;
        while (!lock && cycles < 1250) begin
            @(posedge clk);
            cycles++;
        end
        lock_us = ($realtime - start_ps) / 1.0e6;

        // take the worst phase error over 32 comparisons
        phase_ps = 0.0;
        repeat (32) begin
            @(posedge clk);
            #1000;
            if (plant.last_error_ps > phase_ps)
                phase_ps = plant.last_error_ps;
            if (-plant.last_error_ps > phase_ps)
                phase_ps = -plant.last_error_ps;
        end

        // compare the calibrated K with the model's
        k_true = plant.gain_k(band, fine);
        register_access(12, 0, 1'b0, data);
        k_read = real'(data) / 256.0;
        register_access(8, 0, 1'b0, data);
        refused = data[9];
        k_error = k_read / k_true - 1.0;
        bad = !lock || lock_us > 5.0 || phase_ps >= 20.0
           || (refused ? k_read >= 0.25 && k_read <= 1.6 : k_error < -0.06 || k_error > 0.06)
           || least_kept_step < least_step_allowed
           || plant.early_releases != releases_before;

        runs++;
        bad_runs += bad;
        if (lock_us > worst_lock_us)
            worst_lock_us = lock_us;
        if (phase_ps > worst_phase_ps)
            worst_phase_ps = phase_ps;
        if (!refused && (k_error > worst_k_error || -k_error > worst_k_error))
            worst_k_error = k_error < 0.0 ? -k_error : k_error;
        if (bad)
            $display("  M %0d, latency %.0f ps: lock %b after %.2f us, phase %.1f ps, band %0d fine %0d, K %.3f read %.3f, least D %0d, %0d early releases%s",
                     channel, latency, lock, lock_us, phase_ps, band, fine, k_true, k_read, least_kept_step,
                     plant.early_releases - releases_before, refused ? " (refused)" : "");
    endtask

    task automatic begin_group();
        worst_lock_us  = 0.0;
        worst_phase_ps = 0.0;
        worst_k_error  = 0.0;
        bad_runs       = 0;
        runs           = 0;
    endtask

    task automatic end_group(input string name);
        if (bad_runs == 0) begin
            passed++;
            $display("PASS %s (%0d cold starts, lock by %.2f us from enable, phase within %.1f ps, K within %.1f %%)",
                     name, runs, worst_lock_us, worst_phase_ps, 100.0 * worst_k_error);
        end else begin
            failed++;
            $display("FAIL %s: %0d of %0d cold starts missed lock, phase, K or the bias wait", name, bad_runs, runs);
        end
    endtask

    initial begin : run
        static real steps[3]     = '{5.3, 6.8, 9.0};
        static real latencies[4] = '{0.0, 80.0, 170.0, 250.0};
        static real gains[5]     = '{0.25, 0.4, 0.8, 1.2, 1.6};
        static real few_latencies[3] = '{0.0, 125.0, 250.0};
        static int  channels[3]  = '{10, 13, 16};
        static int  bands[3]     = '{5, 8, 11};

        // Sweep the TDC step over the corners' range, every channel and latency
        foreach (steps[s]) begin
            $display("case TDC step %.1f ps", steps[s]);
            begin_group();
            plant.step_ps    = steps[s];
            plant.fine_scale = 1.0;
            for (int channel = 10; channel <= 16; channel++)
                foreach (latencies[l])
                    cold_start(channel, latencies[l]);
            end_group($sformatf("TDC step %.1f ps, M 10 to 16, latency 0 to 250 ps", steps[s]));
        end

        // Sweep the fine gain across the calibration window
        foreach (gains[g]) begin
            $display("case fine gain %.2f", gains[g]);
            begin_group();
            plant.step_ps = 6.8;
            foreach (channels[c]) begin
                plant.fine_scale = plant.scale_for_k(bands[c], 0.5e9 * channels[c], gains[g]);
                foreach (few_latencies[l])
                    cold_start(channels[c], few_latencies[l]);
            end
            end_group($sformatf("fine gain %.2f, M 10, 13 and 16, latency 0 to 250 ps", gains[g]));
        end

        // Calibrate at the smallest TDC step with the largest K of the corners
        // Every pair kept must ramp by at least 2 LSB, because a ramp of 1 LSB
        // moves only 6 steps and doubles the error of K.
        $display("case calibration at TDC step 5.4 ps and K 0.73");
        begin_group();
        plant.step_ps = 5.4;
        least_step_allowed = 2;
        foreach (channels[c]) begin
            plant.fine_scale = plant.scale_for_k(bands[c], 0.5e9 * channels[c], 0.734);
            foreach (latencies[l])
                cold_start(channels[c], latencies[l]);
        end
        least_step_allowed = 0;
        end_group("calibration at TDC step 5.4 ps and K 0.73, M 10, 13 and 16, latency 0 to 250 ps, ramps of 2 LSB or more");

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    // stop a hung run
    initial begin
        #(64'd2_000_000_000);
        $display("FAIL timeout");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

endmodule
