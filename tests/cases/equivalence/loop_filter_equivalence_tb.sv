// Loop filter equivalence
`timescale 1ps/1ps

module loop_filter_equivalence_tb;

    localparam int FRACTION = 24;

    int unsigned cycles = 1000000;
    int unsigned seed = 1;
    int unsigned mismatches = 0;
    int unsigned checked = 0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        enable, sign, hold, gear, preset_load;
    logic [4:0]  count;
    logic signed [4:0] offset;
    logic [7:0]  kp_mantissa, ki_mantissa, kp_acquire_mantissa, ki_acquire_mantissa;
    logic [4:0]  kp_shift, ki_shift, kp_acquire_shift, ki_acquire_shift;
    logic [6:0]  preset;
    logic [15:0] preset_fraction;
    logic [6:0]  fine, fine_reference;
    logic signed [FRACTION+7:0] integrator, integrator_reference, level, level_reference;

    loop_filter #(.FRACTION(FRACTION)) filter (.*);

    loop_filter_reference #(.FRACTION(FRACTION)) reference (
        .clk, .rst_n, .enable, .count, .sign, .hold, .offset, .gear,
        .kp_mantissa, .kp_shift, .ki_mantissa, .ki_shift,
        .kp_acquire_mantissa, .kp_acquire_shift, .ki_acquire_mantissa, .ki_acquire_shift,
        .preset_load, .preset, .preset_fraction,
        .fine(fine_reference), .integrator(integrator_reference), .level(level_reference)
    );

    // draw a shift, mostly in the range the registers allow
    function automatic logic [4:0] draw_shift();
        return ($urandom % 8 == 0) ? 5'($urandom) : 5'(6 + $urandom % 18);
    endfunction

    // draw new gains for both gears
    task automatic draw_gains();
        kp_mantissa         = 8'($urandom);
        ki_mantissa         = 8'($urandom);
        kp_acquire_mantissa = 8'($urandom);
        ki_acquire_mantissa = 8'($urandom);
        kp_shift            = draw_shift();
        ki_shift            = draw_shift();
        kp_acquire_shift    = draw_shift();
        ki_acquire_shift    = draw_shift();
    endtask

    // draw one cycle's inputs
    // Counts favour small errors so the integrator wanders inside its range
    // instead of resting on a clamp.
    task automatic draw_inputs();
        enable          = $urandom % 16 != 0;
        sign            = $urandom % 2;
        count           = ($urandom % 4 == 0) ? 5'($urandom) : 5'($urandom % 4);
        hold            = $urandom % 8 == 0;
        offset          = 5'($urandom);
        gear            = $urandom % 4 == 0;
        preset_load     = $urandom % 512 == 0;
        preset          = 7'($urandom);
        preset_fraction = 16'($urandom);
        if ($urandom % 256 == 0)
            draw_gains();
    endtask

    initial begin
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("seed=%d", seed));
        $display("loop filter equivalence: %0d cycles, seed %0d", cycles, seed);
        void'($urandom(seed));
        draw_gains();
        draw_inputs();
        #1 rst_n = 1'b0;
        #1000 rst_n = 1'b1;

        // compare the outputs after every rising edge
        for (int unsigned cycle = 0; cycle < cycles; cycle++) begin
            #2000 clk = 1'b1;
            #100;
            checked++;
            // An unknown output counts as a mismatch even where both agree.
            if (fine !== fine_reference || integrator !== integrator_reference || level !== level_reference
                || ^{fine, integrator, level} === 1'bx) begin
                mismatches++;
                if (mismatches <= 5)
                    $display("mismatch at cycle %0d: fine %0d/%0d integrator %0d/%0d level %0d/%0d",
                             cycle, fine, fine_reference, integrator, integrator_reference,
                             level, level_reference);
            end
            draw_inputs();
            #1900 clk = 1'b0;
            if (cycle % 200000 == 199999)
                $display("  %0d cycles compared", cycle + 1);
        end
        $display("cycles %0d mismatches %0d", checked, mismatches);
        $finish;
    end

endmodule
