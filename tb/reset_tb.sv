// Logic reset testbench
`timescale 1ps/1ps

module reset_tb;

    localparam int PERIOD = 4000;
    localparam int RESETS = 20;
    localparam int CYCLES = 200;

    logic clk = 1'b0;
    always #(PERIOD / 2) clk = !clk;

    logic        rst_n = 1'b1;
    logic [15:0] tdc_word = '0;
    logic        tdc_sign = 1'b0, tdc_up = 1'b0, tdc_dn = 1'b0;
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

    // the preset image's logic, and a sequencer with a window of zero cycles
    logic [15:0] settled_rdata;
    logic        settled_boost, settled_bypass, zero_boost, zero_bypass, zero_ready;

    knitclock_logic #(.BIAS_SETTLED(1'b1)) settled (
        .clk, .rst_n, .tdc_word, .tdc_sign, .tdc_up, .tdc_dn, .addr, .wdata, .write,
        .band(), .fine(), .restart(), .m(), .lock(), .rdata(settled_rdata),
        .filter_boost(settled_boost), .filter_bypass(settled_bypass)
    );

    startup_sequencer #(.BIAS_WINDOW_CYCLES(0)) zero_window (
        .clk, .rst_n, .automatic_mode(1'b1), .channel_write(write), .valid(1'b0), .count(5'd0),
        .saturated(1'b0), .search_done(1'b0), .search_fine_phase(1'b0), .calibration_done(1'b0),
        .lock(1'b0), .loss(1'b0), .state(), .restart_request(), .search_start(), .calibration_start(),
        .abort(), .settled(), .tracking(), .filter_boost(zero_boost), .filter_bypass(zero_bypass),
        .bias_ready(zero_ready)
    );

    int unsigned seed = 32'd20261221;
    int          unknown_outputs = 0;
    int          checks = 0;
    int          window_faults = 0;
    bit          armed = 1'b0;

    // count a wrong window output, printing the first few
    task automatic window_fault(input string what);
        if (window_faults < 5)
            $display("  %s at %0.3f us", what, $realtime / 1.0e6);
        window_faults++;
    endtask

    // count every output with an unknown bit
    // Each output is reduced on its own because $isunknown of a concatenation
    // wider than 32 bits reports unknowns that are not there in Icarus 13.
    task automatic check_outputs(input string when);
        int unknown;
        unknown = (^band === 1'bx) + (^fine === 1'bx) + (^restart === 1'bx)
                + (^m === 1'bx) + (^lock === 1'bx) + (^rdata === 1'bx)
                + (^filter_boost === 1'bx) + (^filter_bypass === 1'bx) + (^settled_rdata === 1'bx);
        checks++;
        if (unknown > 0) begin
            if (unknown_outputs < 5)
                $display("  %0d unknown outputs %s at %0.3f us: band %b fine %b restart %b m %b lock %b rdata %b filter_boost %b filter_bypass %b",
                         unknown, when, $realtime / 1.0e6, band, fine, restart, m, lock, rdata, filter_boost, filter_bypass);
            unknown_outputs += unknown;
        end

        // check the start path in reset and with no window
        if (!rst_n && (filter_boost !== 1'b1 || filter_bypass !== 1'b1))
            window_fault($sformatf("filter_boost %b filter_bypass %b in reset", filter_boost, filter_bypass));
        if (settled_boost !== 1'b0 || settled_bypass !== 1'b0 || settled.bias_ready !== 1'b1)
            window_fault($sformatf("preset logic: filter_boost %b filter_bypass %b bias ready %b",
                                   settled_boost, settled_bypass, settled.bias_ready));
        if (zero_boost !== 1'b0 || zero_bypass !== 1'b0 || zero_ready !== 1'b1)
            window_fault($sformatf("zero window: filter_boost %b filter_bypass %b bias ready %b",
                                   zero_boost, zero_bypass, zero_ready));
    endtask

    // edges since the synchroniser released the logic, and the edge each output fell
    int released_edges = 0;
    int boost_edge = 0;
    int bypass_edge = 0;
    bit released_last = 1'b0;

    always @(posedge clk) begin
        #1;
        if (top.reset_n && !released_last) begin
            released_edges = 0;
            boost_edge     = 0;
            bypass_edge    = 0;
        end else begin
            released_edges++;
        end
        released_last = top.reset_n;
        if (top.reset_n && boost_edge == 0 && !filter_boost)
            boost_edge = released_edges;
        if (top.reset_n && bypass_edge == 0 && !filter_bypass)
            bypass_edge = released_edges;
    end

    // drive random inputs away from the clock edges
    always @(negedge clk) begin
        #(300 + $urandom(seed) % 1000);
        tdc_word = 16'((17'd1 << ($urandom(seed) % 17)) - 17'd1);
        tdc_sign = $urandom(seed);
        tdc_up   = ($urandom(seed) % 8) == 0;
        tdc_dn   = ($urandom(seed) % 8) == 0;
        addr     = $urandom(seed);
        wdata    = $urandom(seed);
        write    = ($urandom(seed) % 4) == 0;
    end

    // check the outputs after every rising edge once reset has been applied
    always @(posedge clk) begin
        #500;
        if (armed)
            check_outputs(rst_n ? "after reset" : "in reset");
    end

    initial begin : run
        int hold;
        int passed, failed;
        passed = 0;
        failed = 0;
        $display("case random inputs with %0d resets", RESETS);
        #(PERIOD * 3 + 777);
        for (int r = 0; r < RESETS; r++) begin
            // assert reset at a random time, asynchronously
            #($urandom(seed) % PERIOD);
            rst_n = 1'b0;
            #100;
            armed = 1'b1;
            check_outputs("in reset");
            hold = 1 + $urandom(seed) % 3;
            repeat (hold) @(posedge clk);
            #($urandom(seed) % PERIOD);
            rst_n = 1'b1;
            repeat (CYCLES) @(posedge clk);

            // check the window's edges after this reset
            if (boost_edge != top.sequencer.BOOST || bypass_edge != top.sequencer.WINDOW)
                window_fault($sformatf("filter_boost fell on edge %0d and filter_bypass on edge %0d after release %0d",
                                       boost_edge, bypass_edge, r + 1));
        end
        $display("unknown outputs: %0d", unknown_outputs);
        if (unknown_outputs == 0 && checks > RESETS * CYCLES) begin
            $display("PASS reset with random inputs (%0d checks)", checks);
            passed++;
        end else begin
            $display("FAIL reset with random inputs: %0d unknown outputs in %0d checks", unknown_outputs, checks);
            failed++;
        end

        $display("case bias window after every reset");
        if (window_faults == 0 && checks > RESETS * CYCLES) begin
            $display("PASS bias window after every reset (filter_boost and filter_bypass high in reset and low %0d and %0d edges after each release; none with no window, %0d checks)",
                     top.sequencer.BOOST, top.sequencer.WINDOW, checks);
            passed++;
        end else begin
            $display("FAIL bias window after every reset: %0d wrong window outputs", window_faults);
            failed++;
        end
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
