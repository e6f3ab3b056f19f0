// Closed-loop logic testbench
`timescale 1ps/1ps

module logic_tb;

    localparam int  PERIOD = 4000;
    localparam real ALPHA  = 0.10;
    localparam real ZETA   = 1.5;

    // reference, which can skip edges
    logic clk = 1'b0;
    int   skipped_cycles = 0;

    initial begin
        forever begin
            #(PERIOD / 2);
            if (skipped_cycles > 0) begin
                skipped_cycles--;
                #(PERIOD / 2);
            end else begin
                clk = 1'b1;
                #(PERIOD / 2);
                clk = 1'b0;
            end
        end
    end

    // logic and its loop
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

    // case bookkeeping
    int    passed = 0;
    int    failed = 0;
    int    case_errors;
    string case_name;

    task automatic begin_case(input string name);
        case_name   = name;
        case_errors = 0;
        $display("case %s", name);
    endtask

    task automatic end_case(input string detail);
        if (case_errors == 0) begin
            passed++;
            $display("PASS %s %s", case_name, detail);
        end else begin
            failed++;
            $display("FAIL %s: %0d failed checks %s", case_name, case_errors, detail);
        end
    endtask

    task automatic expect_true(input bit condition, input string what);
        if (!condition) begin
            case_errors++;
            if (case_errors <= 5)
                $display("  %s: %s at %0.3f us", case_name, what, $realtime / 1.0e6);
        end
    endtask

    // count unknown outputs while rst_n is high
    int unknown_cycles = 0;
    always @(posedge clk) begin
        #100;
        if (rst_n && ((^band === 1'bx) || (^fine === 1'bx) || (^restart === 1'bx)
                      || (^m === 1'bx) || (^lock === 1'bx) || (^rdata === 1'bx)
                      || (^filter_boost === 1'bx) || (^filter_bypass === 1'bx)))
            unknown_cycles++;
    end

    // rising edges since enable, and the edge of each bias window event
    // Edge 1 is the first rising edge after rst_n rises. The reset synchroniser
    // releases the logic on edge 2, and the window counts from there.
    localparam int SYNCHRONISER_EDGES = 2;
    int  enable_edges = 0;
    int  boost_edge, bypass_edge, ready_edge, release_edge;
    real enable_ps = 0.0;

    always @(posedge rst_n) begin
        enable_ps    = $realtime;
        enable_edges = 0;
        boost_edge   = 0;
        bypass_edge  = 0;
        ready_edge   = 0;
    end

    always @(posedge clk) begin
        #1;
        enable_edges++;
        if (rst_n && boost_edge == 0 && !filter_boost)
            boost_edge = enable_edges;
        if (rst_n && bypass_edge == 0 && !filter_bypass)
            bypass_edge = enable_edges;
        if (rst_n && ready_edge == 0 && top.bias_ready)
            ready_edge = enable_edges;
        if (rst_n && release_edge == 0 && !plant.held)
            release_edge = enable_edges;
    end

    // wait until a count of edges since enable
    task automatic wait_edges(input int count);
        while (enable_edges < count) begin
            @(posedge clk);
            #2;
        end
    endtask

    // check the window's edges since the last enable, and that no trial came early
    task automatic check_window(input int releases_before);
        int boost_expected, window_expected;
        boost_expected  = SYNCHRONISER_EDGES + top.sequencer.BOOST;
        window_expected = SYNCHRONISER_EDGES + top.sequencer.WINDOW;
        expect_true(boost_edge == boost_expected,
                    $sformatf("filter_boost fell on edge %0d, not %0d", boost_edge, boost_expected));
        expect_true(bypass_edge == window_expected,
                    $sformatf("filter_bypass fell on edge %0d, not %0d", bypass_edge, window_expected));
        expect_true(ready_edge == window_expected,
                    $sformatf("bias ready on edge %0d, not %0d", ready_edge, window_expected));
        expect_true(release_edge > bypass_edge && release_edge <= bypass_edge + 4,
                    $sformatf("first release on edge %0d with filter_bypass low from edge %0d", release_edge, bypass_edge));
        expect_true(plant.early_releases == releases_before,
                    $sformatf("%0d divider releases with the start path on", plant.early_releases - releases_before));
    endtask

    function automatic string window_edges();
        return $sformatf("filter_boost low on edge %0d, filter_bypass low and bias ready on edge %0d, first release on edge %0d",
                         boost_edge, bypass_edge, release_edge);
    endfunction

    // count changes of m, and those while the dividers run
    // A change may fall only on an edge before and after which the retimed
    // restart holds the dividers.
    int         m_changes = 0;
    int         m_running_changes = 0;
    logic [4:0] m_last = 5'd16;
    bit         held_last = 1'b1;

    always @(posedge clk) begin
        #1;
        if (rst_n && m !== m_last) begin
            m_changes++;
            if (!(held_last && plant.held))
                m_running_changes++;
        end
        m_last    = m;
        held_last = plant.held;
    end

    always @(posedge rst_n) begin
        m_last    = m;
        held_last = plant.held;
    end

    // time of entry to each sequencer state since the last reset
    real entered_us [7];
    always @(top.state) entered_us[top.state] = $realtime / 1.0e6;

    function automatic string timeline(input real start_us);
        return $sformatf("search %.2f, pull-in %.2f, calibration %.2f, tracking %.2f us",
                         entered_us[2] - start_us, entered_us[4] - start_us,
                         entered_us[5] - start_us, entered_us[6] - start_us);
    endfunction

    // register port
    task automatic write_register(input int address, input int data);
        @(negedge clk);
        addr  = 4'(address);
        wdata = 16'(data);
        write = 1'b1;
        @(posedge clk);
        #100;
        write = 1'b0;
    endtask

    task automatic read_register(input int address, output int data);
        @(negedge clk);
        addr = 4'(address);
        @(posedge clk);
        #100;
        data = rdata;
    endtask

    function automatic real decode_gain(input int code);
        return real'(code & 255) / (2.0 ** ((code >> 8) & 31));
    endfunction

    // reset the logic and the model
    task automatic reset_all(input int channel, input real scale, input real latency);
        plant.fine_scale    = scale;
        plant.latency_ps    = latency;
        plant.dead          = 1'b0;
        plant.divider_stuck = 1'b0;
        skipped_cycles      = 0;
        #333;
        rst_n = 1'b0;
        #1000;
        rst_n = 1'b1;

        // write the channel once the reset synchroniser has released the registers
        repeat (2) @(posedge clk);
        if (channel != 16)
            write_register(1, channel);
    endtask

    // wait for lock within a number of cycles, from now
    task automatic wait_lock(input int limit, output int cycles);
        cycles = 0;
        while (!lock && cycles < limit) begin
            @(posedge clk);
            cycles++;
        end
    endtask

    // largest detector phase error over the next comparisons
    task automatic worst_error(input int words, output real worst);
        worst = 0.0;
        repeat (words) begin
            @(posedge clk);
            #1000;
            if (plant.last_error_ps > worst)
                worst = plant.last_error_ps;
            if (-plant.last_error_ps > worst)
                worst = -plant.last_error_ps;
        end
    endtask

    // read the calibration result and compare it with the model
    task automatic check_calibration(output real k_true, output real k_read, output real ki_ratio,
                                     output bit cal_failed);
        int  data;
        real ki_ideal;
        k_true = plant.gain_k(band, fine);
        read_register(12, data);
        k_read = real'(data) / 256.0;
        read_register(5, data);
        ki_ideal = ALPHA * (ALPHA / k_true) / (4.0 * ZETA * ZETA);
        ki_ratio = decode_gain(data) / ki_ideal;
        read_register(8, data);
        cal_failed = data[9];
    endtask

    // cold start and lock at one channel, checking phase and frequency
    real start_us;

    task automatic cold_start(input int channel, input real scale, input real latency,
                              output real lock_us, output real worst);
        int  cycles;
        real start_ps;
        reset_all(channel, scale, latency);
        start_ps = enable_ps;
        start_us = start_ps / 1.0e6;
        wait_lock(1250, cycles);
        lock_us = ($realtime - start_ps) / 1.0e6;
        expect_true(lock, $sformatf("no lock within 5 us at M = %0d", channel));
        expect_true(lock_us <= 5.0, $sformatf("lock after %.2f us", lock_us));
        worst_error(32, worst);
        expect_true(worst < 20.0, $sformatf("phase error %.1f ps after lock", worst));
        expect_true(m == 5'(channel), $sformatf("m %0d, channel %0d", m, channel));
        expect_true(lock, "lock dropped after it asserted");
    endtask

    bit trace = 1'b0;

    // cases
    initial begin : run
        real lock_us, worst, k_true, k_read, ki_ratio;
        bit  cal_failed;
        int  data, cycles, drops, releases;
        string detail;

        // Cold start and lock at three channels
        begin
            static int  channels[3]  = '{10, 13, 16};
            static real latencies[3] = '{0.0, 125.0, 250.0};
            foreach (channels[c]) begin
                begin_case($sformatf("cold start at M = %0d", channels[c]));
                cold_start(channels[c], 1.0, latencies[c], lock_us, worst);
                check_calibration(k_true, k_read, ki_ratio, cal_failed);
                expect_true(!cal_failed, "calibration failed");
                end_case($sformatf("(lock %.2f us, phase %.1f ps, band %0d fine %0d, K %.3f read %.3f, latency %.0f ps; %s)",
                                   lock_us, worst, band, fine, k_true, k_read, latencies[c], timeline(start_us)));
            end
        end

        // Cold start at both ends of the fine gain window
        // A K read just outside the window is refused and the reset gains are
        // kept, so the check is that the verdict agrees with the K read.
        begin
            static real gains[2]    = '{0.25, 1.6};
            static int  channels[2] = '{10, 16};
            static int  bands[2]    = '{5, 10};
            foreach (gains[g]) begin
                begin_case($sformatf("cold start with K = %.2f", gains[g]));
                cold_start(channels[g], plant.scale_for_k(bands[g], 0.5e9 * channels[g], gains[g]),
                           100.0, lock_us, worst);
                check_calibration(k_true, k_read, ki_ratio, cal_failed);
                read_register(5, data);
                if (cal_failed) begin
                    detail = "refused";
                    expect_true(k_read < 0.25 || k_read > 1.6, $sformatf("K %.3f refused inside the window", k_read));
                    expect_true(data == 16'h11E0, $sformatf("KI %h after a refused calibration", data));
                end else begin
                    detail = "accepted";
                    expect_true(k_read > 0.94 * k_true && k_read < 1.06 * k_true,
                                $sformatf("K %.3f, model %.3f", k_read, k_true));
                end
                end_case($sformatf("(lock %.2f us, phase %.1f ps, K %.3f read %.3f, calibration %s)",
                                   lock_us, worst, k_true, k_read, detail));
            end
        end

        // Cold start where the first band found cannot reach the target
        // With K = 0.25 from a narrow fine span, 6.5 GHz lies near the top of
        // band 8 only, so the fine search ends at an edge and moves one band.
        begin_case("cold start with the target at the edge of a band");
        cold_start(13, plant.scale_for_k(8, 6.5e9, 0.25), 100.0, lock_us, worst);
        check_calibration(k_true, k_read, ki_ratio, cal_failed);
        end_case($sformatf("(lock %.2f us, phase %.1f ps, band %0d fine %0d, K %.3f read %.3f)",
                           lock_us, worst, band, fine, k_true, k_read));

        // Calibrate from starting errors of -3 to +3 steps
        begin_case("calibrated K from starting errors -3 to +3 steps");
        detail = "(K error";
        for (int e = -2; e <= 2; e++) begin
            reset_all(13, 1.0, 100.0);
            cycles = 0;
            while (top.state != 4'd5 && cycles < 1500) begin
                @(posedge clk);
                cycles++;
            end
            plant.shift_divider(1.5 * e * 6.8);
            wait_lock(1250, cycles);
            expect_true(lock, $sformatf("no lock with a %.1f step start", 1.5 * e));
            check_calibration(k_true, k_read, ki_ratio, cal_failed);
            expect_true(!cal_failed, $sformatf("calibration failed from %.1f steps", 1.5 * e));
            expect_true(k_read > 0.94 * k_true && k_read < 1.06 * k_true,
                        $sformatf("K %.3f, model %.3f from %.1f steps", k_read, k_true, 1.5 * e));
            detail = {detail, $sformatf(" %+.1f%%", 100.0 * (k_read / k_true - 1.0))};
        end
        end_case({detail, ")"});

        // Set Ki within 3 % of alpha^2 / (4 zeta^2 K) at three fine gains
        // Ki is checked against the calibrated K, which tests the gain
        // arithmetic and its rounding, and the calibrated K against the model.
        // The top gain sits just inside the window, because a K read above 1.6
        // is refused by design. The filter bench checks Ki at 1.6 itself.
        begin
            static real gains[3] = '{0.4, 0.8, 1.55};
            foreach (gains[g]) begin
                begin_case($sformatf("Ki at K = %.2f", gains[g]));
                cold_start(13, plant.scale_for_k(8, 6.5e9, gains[g]), 100.0, lock_us, worst);
                check_calibration(k_true, k_read, ki_ratio, cal_failed);
                expect_true(!cal_failed, "calibration failed");
                ki_ratio = ki_ratio * k_read / k_true;
                expect_true(ki_ratio > 0.97 && ki_ratio < 1.03, $sformatf("Ki %.4f of ideal", ki_ratio));
                expect_true(k_read > 0.94 * k_true && k_read < 1.06 * k_true,
                            $sformatf("K %.3f, model %.3f", k_read, k_true));
                end_case($sformatf("(K %.3f read %.3f, Ki %.4f of alpha^2 / (4 zeta^2 K read))",
                                   k_true, k_read, ki_ratio));
            end
        end

        // Keep lock through six saturated words and a 70 ps phase step
        begin_case("six saturated cycles keep lock");
        cold_start(16, 1.0, 100.0, lock_us, worst);
        trace = $test$plusargs("trace");
        drops = 0;
        fork
            begin
                @(posedge clk);
                #1;
                force tdc_word = 16'hFFFF;
                force tdc_sign = 1'b1;
                repeat (6) @(posedge clk);
                #1;
                if (trace) $display("released");
                release tdc_word;
                release tdc_sign;
                repeat (100) @(posedge clk);
                plant.shift_divider(70.0);
                repeat (200) @(posedge clk);
            end
            begin
                repeat (307) begin
                    @(posedge clk);
                    #200;
                    if (trace) $display("%0t state %0d lock %b fine %0d count %0d sign %b up %b dn %b err %.1f int %.4f", $time, top.state, lock, fine, top.count, top.error_sign, top.up_captured, top.dn_captured, plant.last_error_ps, real'(top.integrator)/2.0**24);
                    drops += !lock || top.state != 4'd6;
                end
            end
        join
        expect_true(drops == 0, $sformatf("lock low or sequence left tracking in %0d cycles", drops));
        worst_error(16, worst);
        end_case($sformatf("(phase %.1f ps after the step)", worst));

        // Stop the divider clock while locked
        begin_case("stopped divider drops lock and restarts");
        cold_start(16, 1.0, 100.0, lock_us, worst);
        plant.divider_stuck = 1'b1;
        cycles = 0;
        while (lock && cycles < 40) begin
            @(posedge clk);
            cycles++;
        end
        expect_true(!lock, "lock held with the divider stopped");
        expect_true(cycles <= 20, $sformatf("lock dropped after %0d cycles", cycles));
        repeat (2) @(posedge clk);
        #100;
        expect_true(top.state == 4'd1 && restart, $sformatf("sequence not restarted, state %0d", top.state));
        expect_true(top.bias_ready && !filter_boost && !filter_bypass, "loss of lock started the bias window again");
        plant.divider_stuck = 1'b0;
        wait_lock(1250, data);
        expect_true(lock, "no relock after the divider resumed");
        end_case($sformatf("(lock dropped %0d cycles after the stop, relock %.2f us)", cycles, data * 0.004));

        // Stop the divider and watch the registered lines drop lock
        // The word holds the last comparison in lock, so its count stays small
        // and the saturation comes from the registered up line alone, on the
        // second edge after the stop.
        begin_case("registered detector lines drop lock for a stopped divider");
        cold_start(16, 1.0, 100.0, lock_us, worst);
        plant.divider_stuck = 1'b1;
        begin
            int first_flag, full_words, fast_words;
            first_flag = 0;
            full_words = 0;
            fast_words = 0;
            cycles     = 0;
            while (lock && cycles < 40) begin
                @(posedge clk);
                #100;
                cycles++;
                if (top.saturated && first_flag == 0)
                    first_flag = cycles;
                full_words += top.count == 5'd16;
                fast_words += cycles >= 2 && !top.error_sign;
            end
            expect_true(!lock, "lock held with the divider stopped");
            expect_true(first_flag == 2, $sformatf("saturation flagged on edge %0d after the stop", first_flag));
            expect_true(full_words == 0, $sformatf("%0d full words from a stopped divider", full_words));
            expect_true(fast_words == 0, $sformatf("%0d words read fast with the divider stopped", fast_words));
            expect_true(cycles <= 20, $sformatf("lock dropped after %0d cycles", cycles));
            end_case($sformatf("(saturation flagged on edge %0d, count held at %0d, lock dropped after %0d cycles)",
                               first_flag, top.count, cycles));
        end
        plant.divider_stuck = 1'b0;

        // Change the channel and check that m moves only under restart
        begin_case("channel change loads m only while the dividers are held");
        cold_start(16, 1.0, 100.0, lock_us, worst);
        drops = m_changes;
        write_register(1, 12);
        cycles = 0;
        while (m != 5'd12 && cycles < 40) begin
            @(posedge clk);
            cycles++;
        end
        #100;
        expect_true(m == 5'd12, $sformatf("m %0d after the write", m));
        expect_true(restart && top.restart_boundary && plant.held, "m changed outside the held cycles");
        expect_true(m_changes - drops == 1, $sformatf("m changed %0d times", m_changes - drops));
        expect_true(m_running_changes == 0,
                    $sformatf("%0d changes of m while the dividers ran, in every run so far", m_running_changes));
        wait_lock(1250, data);
        expect_true(lock, "no relock at M = 12");
        end_case($sformatf("(m loaded %0d edges after the write; %0d changes of m in every run so far, %0d while the dividers ran)",
                           cycles, m_changes, m_running_changes));

        // Change the channel while locked
        begin_case("channel write while locked");
        cold_start(16, 1.0, 100.0, lock_us, worst);
        write_register(1, 12);
        repeat (3) @(posedge clk);
        #100;
        expect_true(!lock, "lock held after a channel write");
        wait_lock(1250, cycles);
        expect_true(lock, "no relock at M = 12");
        expect_true(m == 5'd12, $sformatf("m %0d after the write", m));
        worst_error(32, worst);
        expect_true(worst < 20.0, $sformatf("phase error %.1f ps at M = 12", worst));
        end_case($sformatf("(relock %.2f us, phase %.1f ps)", cycles * 0.004, worst));

        // Refuse an illegal channel and gain
        begin_case("illegal writes refused");
        write_register(1, 17);
        read_register(8, data);
        expect_true(data[10] && m == 5'd12 && lock, $sformatf("channel 17: status %h, m %0d", data, m));
        write_register(1, 12);
        read_register(8, data);
        expect_true(!data[10], "refused bit not cleared by a legal write");
        write_register(4, 16'h0A10);
        read_register(8, data);
        expect_true(data[10], "gain with a 4-bit mantissa accepted");
        read_register(4, data);
        expect_true(data != 16'h0A10, "refused gain written");
        end_case("");

        // Stop the reference for three cycles
        begin_case("reference stopped for three cycles");
        cold_start(13, 1.0, 100.0, lock_us, worst);
        skipped_cycles = 3;
        @(posedge clk);

        // let a loss of lock happen before waiting for lock
        drops = 0;
        repeat (40) begin
            @(posedge clk);
            #200;
            drops += !lock;
        end
        wait_lock(1250, cycles);
        expect_true(lock, "no lock after the reference resumed");
        worst_error(32, worst);
        expect_true(worst < 20.0, $sformatf("phase error %.1f ps", worst));
        if (drops > 0)
            detail = $sformatf("lock dropped and the sequence restarted, locked %.2f us after it resumed",
                               (cycles + 41) * 0.004);
        else
            detail = "lock held throughout";
        end_case($sformatf("(%s, phase %.1f ps)", detail, worst));

        // Reset in the middle of calibration
        begin_case("reset during calibration");
        reset_all(16, 1.0, 100.0);
        cycles = 0;
        while (top.state != 4'd5 && cycles < 1500) begin
            @(posedge clk);
            cycles++;
        end
        repeat (30) @(posedge clk);
        expect_true(top.state == 4'd5, $sformatf("state %0d, not calibrating", top.state));
        #1234;
        rst_n = 1'b0;
        #10;
        expect_true((^band !== 1'bx) && (^fine !== 1'bx) && (^restart !== 1'bx) && (^m !== 1'bx)
                    && (^lock !== 1'bx) && (^rdata !== 1'bx), "unknown output in reset");
        expect_true(restart && !lock && band == 4'd8 && fine == 7'd64 && m == 5'd16,
                    $sformatf("reset outputs band %0d fine %0d restart %b lock %b", band, fine, restart, lock));
        #1000;
        rst_n = 1'b1;
        repeat (2) @(posedge clk);
        read_register(4, data);
        expect_true(data == 16'h0A9E, $sformatf("KP %h after reset", data));
        read_register(8, data);
        expect_true(data[15:12] == 4'd1, $sformatf("state %0d after reset", data[15:12]));
        wait_lock(1250, cycles);
        expect_true(lock, "no lock after the reset");
        end_case($sformatf("(relock %.2f us)", cycles * 0.004));

        // Dead oscillator, where calibration cannot succeed
        begin_case("dead oscillator");
        reset_all(16, 1.0, 100.0);
        plant.dead = 1'b1;
        cycles = 0;
        while (top.state != 4'd6 && cycles < 2500) begin
            @(posedge clk);
            cycles++;
        end
        expect_true(top.state == 4'd6, $sformatf("sequence stuck in state %0d", top.state));
        read_register(8, data);
        expect_true(data[9], "calibration failed bit not set");
        expect_true(!data[7], "lock with a dead oscillator");
        read_register(4, data);
        expect_true(data == 16'h0A9E, $sformatf("KP %h, not the reset gain", data));
        read_register(5, data);
        expect_true(data == 16'h11E0, $sformatf("KI %h, not the reset gain", data));
        drops = 0;
        repeat (200) begin
            @(posedge clk);
            drops += top.state == 4'd1;
        end
        expect_true(drops > 0, "sequence did not restart from tracking");
        end_case($sformatf("(tracking after %.2f us, then restarted)", cycles * 0.004));
        plant.dead = 1'b0;

        // Hold the first trial for the bias window from reset
        begin_case("bias window from reset");
        releases = plant.early_releases;
        reset_all(16, 1.0, 100.0);
        wait_edges(SYNCHRONISER_EDGES + top.sequencer.BOOST + 10);
        read_register(8, data);
        expect_true(!data[11] && data[15:12] == 4'd1 && !filter_boost && filter_bypass,
                    $sformatf("STATUS %h, filter_boost %b filter_bypass %b inside the window", data, filter_boost, filter_bypass));
        wait_lock(1250, cycles);
        lock_us = ($realtime - enable_ps) / 1.0e6;
        expect_true(lock && lock_us <= 5.0, $sformatf("lock %b after %.2f us from enable", lock, lock_us));
        read_register(8, data);
        expect_true(data[11], $sformatf("STATUS %h after the window", data));
        check_window(releases);
        end_case($sformatf("(%s; STATUS bit 11 read 0 then 1; lock %.2f us from enable)", window_edges(), lock_us));

        // Reset in the middle of the bias window
        begin_case("reset in the bias window starts it again");
        releases = plant.early_releases;
        reset_all(16, 1.0, 100.0);
        wait_edges(SYNCHRONISER_EDGES + top.sequencer.BOOST + 40);
        expect_true(!filter_boost && filter_bypass && restart, "window not half way before the reset");
        #1234;
        rst_n = 1'b0;
        #10;
        expect_true(filter_boost === 1'b1 && filter_bypass === 1'b1 && top.bias_ready === 1'b0,
                    $sformatf("in reset filter_boost %b filter_bypass %b bias ready %b", filter_boost, filter_bypass, top.bias_ready));
        #1000;
        rst_n = 1'b1;
        wait_lock(1250, cycles);
        lock_us = ($realtime - enable_ps) / 1.0e6;
        expect_true(lock && lock_us <= 5.0, $sformatf("lock %b after %.2f us from enable", lock, lock_us));
        check_window(releases);
        end_case($sformatf("(after the second enable %s; lock %.2f us from it)", window_edges(), lock_us));

        // Write the channel in the middle of the bias window
        begin_case("channel write in the bias window");
        releases = plant.early_releases;
        reset_all(16, 1.0, 100.0);
        wait_edges(SYNCHRONISER_EDGES + top.sequencer.WINDOW - 20);
        write_register(1, 12);
        repeat (2) @(posedge clk);
        #100;
        expect_true(top.state == 4'd1 && filter_bypass, $sformatf("state %0d filter_bypass %b after the write", top.state, filter_bypass));
        wait_lock(1250, cycles);
        lock_us = ($realtime - enable_ps) / 1.0e6;
        expect_true(lock && lock_us <= 5.0, $sformatf("lock %b after %.2f us from enable", lock, lock_us));
        expect_true(m == 5'd12, $sformatf("m %0d after the write", m));
        worst_error(32, worst);
        expect_true(worst < 20.0, $sformatf("phase error %.1f ps at M = 12", worst));
        check_window(releases);
        end_case($sformatf("(write on edge %0d; %s; lock %.2f us from enable, phase %.1f ps)",
                           SYNCHRONISER_EDGES + top.sequencer.WINDOW - 19, window_edges(), lock_us, worst));

        // Stop the sequencer in the middle of the bias window
        begin_case("manual mode in the bias window");
        releases = plant.early_releases;
        reset_all(16, 1.0, 100.0);
        wait_edges(SYNCHRONISER_EDGES + top.sequencer.BOOST - 20);
        write_register(0, 0);
        repeat (2) @(posedge clk);
        #100;
        expect_true(top.state == 4'd0 && filter_boost && filter_bypass,
                    $sformatf("state %0d filter_boost %b filter_bypass %b in manual mode", top.state, filter_boost, filter_bypass));
        wait_edges(SYNCHRONISER_EDGES + top.sequencer.WINDOW + 5);
        expect_true(top.state == 4'd0 && restart, $sformatf("state %0d restart %b, not held in manual mode", top.state, restart));
        write_register(0, 4);
        wait_lock(1250, cycles);
        expect_true(lock, "no lock after automatic mode was set again");
        read_register(8, data);
        expect_true(data[11], $sformatf("STATUS %h after the window", data));
        expect_true(boost_edge == SYNCHRONISER_EDGES + top.sequencer.BOOST
                    && bypass_edge == SYNCHRONISER_EDGES + top.sequencer.WINDOW
                    && ready_edge == bypass_edge,
                    $sformatf("filter_boost low on edge %0d, filter_bypass on %0d, bias ready on %0d", boost_edge, bypass_edge, ready_edge));
        expect_true(plant.early_releases == releases, "divider released with the start path on");
        end_case($sformatf("(manual from edge %0d; filter_boost low on edge %0d, filter_bypass and bias ready on edge %0d; lock %.2f us after automatic mode)",
                           SYNCHRONISER_EDGES + top.sequencer.BOOST - 19, boost_edge, bypass_edge, cycles * 0.004));

        // Check that no output was unknown in any closed-loop run
        begin_case("no unknown output while running");
        expect_true(unknown_cycles == 0, $sformatf("%0d cycles with an unknown output", unknown_cycles));
        end_case("");

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    // stop a hung run
    initial begin
        #(64'd400_000_000);
        $display("FAIL timeout");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

endmodule
