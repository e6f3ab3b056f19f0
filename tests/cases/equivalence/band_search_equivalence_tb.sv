// Band search equivalence
`timescale 1ps/1ps

module band_search_equivalence_tb;

    int unsigned cycles = 1000000;
    int unsigned seed = 1;
    int unsigned mismatches = 0;
    int unsigned searches = 0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start, abort, valid, error_sign;
    logic [4:0] count;
    logic [3:0] band, band_reference;
    logic [6:0] code, code_reference;
    logic       load, load_reference, restart_request, restart_request_reference;
    logic       fine_phase, fine_phase_reference, busy, busy_reference, done, done_reference;

    band_search search (.*);

    band_search_reference reference (
        .clk, .rst_n, .start, .abort, .valid, .count, .error_sign,
        .band(band_reference), .code(code_reference), .load(load_reference),
        .restart_request(restart_request_reference), .fine_phase(fine_phase_reference),
        .busy(busy_reference), .done(done_reference)
    );

    initial begin
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("seed=%d", seed));
        $display("band search equivalence: %0d cycles, seed %0d", cycles, seed);
        void'($urandom(seed));
        {start, abort, valid, error_sign, count} = '0;
        #1 rst_n = 1'b0;
        #1000 rst_n = 1'b1;

        // drive random words, starts and rare aborts and resets
        for (int unsigned cycle = 0; cycle < cycles; cycle++) begin
            start      = $urandom % 50 == 0;
            abort      = $urandom % 3000 == 0;
            valid      = $urandom % 8 != 0;
            count      = 5'($urandom % 17);
            error_sign = $urandom % 2;
            if (cycle % 200000 == 100000) begin
                rst_n = 1'b0;
                #10 rst_n = 1'b1;
            end
            #2000 clk = 1'b1;
            #100;
            if (done)
                searches++;
            // An unknown output counts as a mismatch even where both agree.
            if ({band, code, load, restart_request, fine_phase, busy, done}
                !== {band_reference, code_reference, load_reference, restart_request_reference,
                     fine_phase_reference, busy_reference, done_reference}
                || ^{band, code, load, restart_request, fine_phase, busy, done} === 1'bx) begin
                mismatches++;
                if (mismatches <= 5)
                    $display("mismatch at cycle %0d: band %0d/%0d code %0d/%0d", cycle, band, band_reference,
                             code, code_reference);
            end
            #1900 clk = 1'b0;
            if (cycle % 200000 == 199999)
                $display("  %0d cycles compared", cycle + 1);
        end
        $display("searches %0d", searches);
        $display("cycles %0d mismatches %0d", cycles, mismatches);
        $finish;
    end

endmodule
