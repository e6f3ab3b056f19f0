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

    knitclock_logic top (
        .clk, .rst_n, .tdc_word, .tdc_sign, .tdc_up, .tdc_dn, .addr, .wdata, .write,
        .band, .fine, .restart, .m, .lock, .rdata
    );

    int unsigned seed = 32'd20261221;
    int          unknown_outputs = 0;
    int          checks = 0;
    bit          armed = 1'b0;

    // count every output with an unknown bit
    // Each output is reduced on its own because $isunknown of a concatenation
    // wider than 32 bits reports unknowns that are not there in Icarus 13.
    task automatic check_outputs(input string when);
        int unknown;
        unknown = (^band === 1'bx) + (^fine === 1'bx) + (^restart === 1'bx)
                + (^m === 1'bx) + (^lock === 1'bx) + (^rdata === 1'bx);
        checks++;
        if (unknown > 0) begin
            if (unknown_outputs < 5)
                $display("  %0d unknown outputs %s at %0.3f us: band %b fine %b restart %b m %b lock %b rdata %b",
                         unknown, when, $realtime / 1.0e6, band, fine, restart, m, lock, rdata);
            unknown_outputs += unknown;
        end
    endtask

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
        end
        $display("unknown outputs: %0d", unknown_outputs);
        if (unknown_outputs == 0 && checks > RESETS * CYCLES) begin
            $display("PASS reset with random inputs (%0d checks)", checks);
            $display("1 passed, 0 failed");
        end else begin
            $display("FAIL reset with random inputs: %0d unknown outputs in %0d checks", unknown_outputs, checks);
            $display("0 passed, 1 failed");
        end
        $finish;
    end

endmodule
