// Loop filter testbench
`timescale 1ps/1ps

module loop_filter_tb;

    localparam int     FRACTION = 24;
    localparam longint ONE      = 64'sd1 <<< FRACTION;
    localparam longint TOP      = 64'sd127 <<< FRACTION;
    localparam int     PERIOD   = 4000;

    logic clk = 1'b0;
    logic rst_n = 1'b1;

    always #(PERIOD / 2) clk = !clk;

    // filter under test
    logic              enable = 1'b0;
    logic signed [5:0] error = '0;
    logic              zero_sign = 1'b0;
    logic [4:0]        count;
    logic              sign;
    logic              hold = 1'b0;
    logic signed [4:0] offset = '0;
    logic              gear = 1'b0;
    logic [7:0]        kp_mantissa = 8'd158, ki_mantissa = 8'd224;
    logic [4:0]        kp_shift = 5'd10, ki_shift = 5'd17;
    logic [7:0]        kp_acquire_mantissa = 8'd158, ki_acquire_mantissa = 8'd224;
    logic [4:0]        kp_acquire_shift = 5'd9, ki_acquire_shift = 5'd15;
    logic              preset_load = 1'b0;
    logic [6:0]        preset = 7'd64;
    logic [15:0]       preset_fraction = 16'd0;
    logic [6:0]        fine;
    logic signed [31:0] integrator, level;

    // turn the error into a count and a sign
    // A count k reads as k + 1/2 steps, so error 0 reads as -1/2 unless
    // zero_sign is set.
    assign count = 5'(error < 0 ? -error : error);
    assign sign  = error > 0 || (error == 0 && zero_sign);

    loop_filter #(.FRACTION(FRACTION)) filter (
        .clk, .rst_n, .enable, .count, .sign, .hold, .offset, .gear,
        .kp_mantissa, .kp_shift, .ki_mantissa, .ki_shift,
        .kp_acquire_mantissa, .kp_acquire_shift,
        .ki_acquire_mantissa, .ki_acquire_shift,
        .preset_load, .preset, .preset_fraction, .fine, .integrator, .level
    );

    // logic top under test
    logic [15:0] tdc_word = '0;
    logic        tdc_sign = 1'b0;
    logic        tdc_up = 1'b0;
    logic        tdc_dn = 1'b0;
    logic [3:0]  addr = '0;
    logic [15:0] wdata = '0;
    logic        write = 1'b0;
    logic [3:0]  top_band;
    logic [6:0]  top_fine;
    logic        top_restart;
    logic [4:0]  top_m;
    logic        top_lock;
    logic [15:0] rdata;
    logic        top_boost, top_bypass;

    knitclock_logic top (
        .clk, .rst_n, .tdc_word, .tdc_sign, .tdc_up, .tdc_dn, .addr, .wdata, .write,
        .band(top_band), .fine(top_fine), .restart(top_restart), .m(top_m), .lock(top_lock), .rdata,
        .filter_boost(top_boost), .filter_bypass(top_bypass)
    );

    // reference model state
    longint model_integrator = 64 * ONE;
    longint model_level      = 64 * ONE;
    longint model_residue    = 0;
    int     model_fine       = 64;

    // case bookkeeping
    int    passed = 0;
    int    failed = 0;
    int    case_errors;
    string case_name;

    task automatic begin_case(input string name);
        case_name   = name;
        case_errors = 0;
    endtask

    task automatic end_case(input string detail);
        if (case_errors == 0) begin
            passed++;
            $display("PASS %s %s", case_name, detail);
        end else begin
            failed++;
            $display("FAIL %s: %0d mismatches %s", case_name, case_errors, detail);
        end
    endtask

    task automatic expect_true(input bit condition, input string what);
        if (!condition) begin
            case_errors++;
            if (case_errors <= 5)
                $display("  %s: %s at %0t ps", case_name, what, $time);
        end
    endtask

    // exact fixed-point arithmetic
    // The filter multiplies the odd reading 2 count + 1 by half of each gain.
    function automatic longint scaled(input int halves, input int mantissa, input int shift);
        longint gain;
        gain = (longint'(mantissa) <<< FRACTION) >>> (shift + 1);
        return halves * gain;
    endfunction

    // detector reading in half steps
    function automatic int reading(input int value, input bit lead);
        if (value > 0 || (value == 0 && lead))
            return 2 * value + 1;
        return 2 * value - 1;
    endfunction

    function automatic longint clamp(input longint value);
        if (value < 0)
            return 0;
        if (value > TOP)
            return TOP;
        return value;
    endfunction

    task automatic model_load(input int code);
        model_integrator = longint'(code) * ONE + (longint'(preset_fraction) <<< (FRACTION - 16));
        model_level      = model_integrator;
        model_residue    = 0;
        model_fine       = code;
    endtask

    task automatic model_update(input int value, input bit acquire, input bit lead = 1'b0);
        longint sum;
        int     halves;
        int     p_mantissa, p_shift, i_mantissa, i_shift;
        halves     = reading(value, lead);
        p_mantissa = acquire ? kp_acquire_mantissa : kp_mantissa;
        p_shift    = acquire ? kp_acquire_shift    : kp_shift;
        i_mantissa = acquire ? ki_acquire_mantissa : ki_mantissa;
        i_shift    = acquire ? ki_acquire_shift    : ki_shift;
        model_integrator = clamp(model_integrator + scaled(halves, i_mantissa, i_shift));
        model_level      = clamp(model_integrator + scaled(halves, p_mantissa, p_shift));
        sum              = model_residue + (model_level & (ONE - 1));
        model_fine       = int'(model_level >>> FRACTION) + (sum >= ONE ? 1 : 0);
        model_residue    = sum & (ONE - 1);
    endtask

    // clock the filter once and compare it with the model
    task automatic step();
        bit     load, run, acquire, lead;
        int     value;
        load    = preset_load;
        run     = enable;
        acquire = gear;
        value   = error;
        lead    = zero_sign;
        @(posedge clk);
        #100;
        if (load)
            model_load(preset);
        else if (run)
            model_update(value, acquire, lead);
        expect_true(integrator == model_integrator, $sformatf("integrator %0d, model %0d", integrator, model_integrator));
        expect_true(level == model_level, $sformatf("level %0d, model %0d", level, model_level));
        expect_true(fine == model_fine, $sformatf("fine %0d, model %0d", fine, model_fine));
    endtask

    task automatic load_preset(input int code);
        preset      = 7'(code);
        preset_load = 1'b1;
        step();
        preset_load = 1'b0;
    endtask

    task automatic tick();
        @(posedge clk);
        #100;
    endtask

    // register port of the top
    task automatic write_register(input int address, input int data);
        addr  = 4'(address);
        wdata = 16'(data);
        write = 1'b1;
        tick();
        write = 1'b0;
    endtask

    task automatic read_register(input int address, output int data);
        addr = 4'(address);
        tick();
        data = rdata;
    endtask

    // present a detector word only around the falling edge
    // The word is removed before the rising edge, so a capture on the wrong
    // edge reads zero and the fine code does not move.
    task automatic detector_cycle(input logic [15:0] word, input logic sign,
                                  input logic up = 1'b0, input logic dn = 1'b0);
        #900;
        tdc_word = word;
        tdc_sign = sign;
        tdc_up   = up;
        tdc_dn   = dn;
        @(negedge clk);
        #500;
        tdc_word = '0;
        tdc_sign = !sign;
        tdc_up   = 1'b0;
        tdc_dn   = 1'b0;
        @(posedge clk);
        #100;
    endtask

    // look for X or Z on every output
    // Each output is reduced on its own because $isunknown of a concatenation
    // wider than 32 bits reports unknowns that are not there in Icarus 13.
    function automatic bit top_outputs_known();
        return (^top_band !== 1'bx) && (^top_fine !== 1'bx) && (^top_restart !== 1'bx)
            && (^top_m !== 1'bx) && (^top_lock !== 1'bx) && (^rdata !== 1'bx)
            && (^top_boost !== 1'bx) && (^top_bypass !== 1'bx);
    endfunction

    function automatic bit filter_outputs_known();
        return (^fine !== 1'bx) && (^integrator !== 1'bx) && (^level !== 1'bx);
    endfunction

    // pick {shift, mantissa} with the mantissa in 128..255
    function automatic int encode_gain(input real gain);
        int shift;
        shift = 0;
        while (shift < 31 && gain * (2.0 ** (shift + 1)) + 0.5 < 256.0)
            shift++;
        return (shift << 8) | $rtoi(gain * (2.0 ** shift) + 0.5);
    endfunction

    function automatic real decode_gain(input int code);
        return real'(code & 255) / (2.0 ** (code >> 8));
    endfunction

    // cases
    initial begin : run
        int     value, data, carries, code, expected;
        real    fraction, kp_ideal, ki_ideal, kp_measured, ki_measured;
        longint start;

        // Check every output for unknowns through reset and after it
        begin_case("reset");
        #10;
        rst_n = 1'b0;
        #300;
        expect_true(top_outputs_known(), "top output unknown in reset");
        expect_true(filter_outputs_known(), "filter output unknown in reset");
        repeat (3) tick();
        rst_n = 1'b1;
        for (int i = 0; i < 8; i++) begin
            tick();
            expect_true(top_outputs_known(), "top output unknown after reset");
            expect_true(filter_outputs_known(), "filter output unknown after reset");
        end
        expect_true(top_band == 4'd8 && top_fine == 7'd64 && top_restart && top_m == 5'd16,
                    $sformatf("top band %0d fine %0d restart %b m %0d", top_band, top_fine, top_restart, top_m));
        expect_true(fine == 7'd64 && integrator == 64 * ONE && level == 64 * ONE, "filter not at code 64");
        end_case("");

        // Read back every register at its reset value
        // CONTROL resets to automatic. Writing it to 0 stops the sequencer
        // before it leaves its start state, as the manual benches do.
        begin_case("register reset values");
        read_register(0, data);
        expect_true(data == 16'h0004, $sformatf("CONTROL reads %h, expected 0004", data));
        read_register(8, data);
        expect_true(data == 16'h1140, $sformatf("STATUS reads %h in the start state, expected 1140", data));
        write_register(0, 0);
        tick();
        begin
            static int reset_values[13] = '{16'h0000, 16'd16, 16'd8, 16'd64, 16'h0A9E, 16'h11E0,
                                          16'h099E, 16'h0FE0, 16'h0140, 16'h4000, 16'h0000, 16'h0000,
                                          16'h0000};
            for (int address = 0; address < 13; address++) begin
                read_register(address, data);
                expect_true(data == reset_values[address],
                            $sformatf("register %0d reads %h, expected %h", address, data, reset_values[address]));
            end
        end
        end_case("");

        // Hold everything while enable is low
        begin_case("hold with enable low");
        load_preset(64);
        error = 6'sd12;
        repeat (8) step();
        expect_true(fine == 7'd64 && integrator == 64 * ONE, "filter moved while disabled");
        end_case("");

        // Apply impulses to the proportional path
        begin_case("proportional impulse");
        {ki_mantissa, ki_shift} = {8'd0, 5'd0};
        enable = 1'b1;
        error  = 0;
        step();
        error = 6'sd5;
        step();
        expect_true(level == 64 * ONE + 11 * 158 * (ONE >>> 11), "level after +5 is not 64 + 5.5*158/1024");
        error = 0;
        step();
        expect_true(level == 64 * ONE - 158 * (ONE >>> 11), "level after a zero count is not 64 - 0.5*158/1024");
        zero_sign = 1'b1;
        step();
        expect_true(level == 64 * ONE + 158 * (ONE >>> 11), "level after a leading zero count is not 64 + 0.5*158/1024");
        zero_sign = 1'b0;
        error = -6'sd7;
        step();
        expect_true(level == 64 * ONE - 15 * 158 * (ONE >>> 11), "level after -7 is not 64 - 7.5*158/1024");
        error = 0;
        repeat (4) step();
        expect_true(integrator == 64 * ONE, "integrator moved with Ki = 0");
        end_case("");

        // Hold a proportional step
        begin_case("proportional step");
        error = 6'sd3;
        for (int i = 0; i < 20; i++) begin
            step();
            expect_true(level == 64 * ONE + 7 * 158 * (ONE >>> 11), "level not constant during step");
        end
        error = 0;
        step();
        end_case("");

        // Apply an impulse to the integral path
        begin_case("integral impulse");
        {kp_mantissa, kp_shift} = {8'd0, 5'd0};
        {ki_mantissa, ki_shift} = {8'd224, 5'd17};
        load_preset(64);
        error = 6'sd5;
        step();
        error = 0;
        for (int i = 0; i < 10; i++) begin
            // alternate zero counts of either sign, which cancel in pairs
            zero_sign = i[0];
            step();
            if (i[0])
                expect_true(integrator == 64 * ONE + 11 * 224 * (ONE >>> 18), "integrator not held after impulse");
        end
        zero_sign = 1'b0;
        end_case("");

        // Ramp the integrator with a step
        begin_case("integral step");
        load_preset(64);
        error = -6'sd3;
        for (int i = 1; i <= 200; i++) begin
            step();
            expect_true(integrator == 64 * ONE - i * 7 * 224 * (ONE >>> 18), "integrator ramp not exact");
        end
        error = 0;
        end_case($sformatf("(code %.5f after 200 cycles)", real'(integrator) / real'(ONE)));

        // Compare random errors and gear changes with the model
        begin_case("random errors against model");
        {kp_mantissa, kp_shift} = {8'd158, 5'd10};
        {ki_mantissa, ki_shift} = {8'd224, 5'd17};
        load_preset(64);
        begin
            static logic [15:0] lfsr = 16'hACE1;
            for (int i = 0; i < 2000; i++) begin
                lfsr  = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
                error = 6'(int'(lfsr[5:0] % 33) - 16);
                gear  = (i / 100) % 2;
                step();
            end
        end
        gear  = 1'b0;
        error = 0;
        end_case("(2000 cycles, bit-exact)");

        // Check the acquisition gear selects its own gains
        begin_case("acquisition gear");
        load_preset(64);
        gear  = 1'b1;
        error = 6'sd4;
        step();
        expect_true(level == 64 * ONE + scaled(9, 224, 15) + scaled(9, 158, 9), "acquisition gains not used");
        gear  = 1'b0;
        error = 0;
        step();
        end_case("");

        // Measure Kp and Ki against the loop budget at three gains
        begin
            static real gains[3] = '{0.4, 0.8, 1.6};
            foreach (gains[g]) begin
                begin_case($sformatf("gain precision at K = %.1f", gains[g]));
                kp_ideal = 0.1 / gains[g];
                ki_ideal = 0.1 * kp_ideal / (4.0 * 1.5 * 1.5);
                code = encode_gain(kp_ideal);
                {kp_mantissa, kp_shift} = {8'(code & 255), 5'(code >> 8)};
                code = encode_gain(ki_ideal);
                {ki_mantissa, ki_shift} = {8'(code & 255), 5'(code >> 8)};
                load_preset(0);
                error = 6'sd16;
                step();
                kp_measured = real'(level - integrator) / real'(ONE) / 16.5;
                start = integrator;
                repeat (999) step();
                ki_measured = real'(integrator) / real'(ONE) / 16500.0;
                error = 0;
                expect_true(ki_measured > 0.97 * ki_ideal && ki_measured < 1.03 * ki_ideal,
                            $sformatf("Ki %.6g, ideal %.6g", ki_measured, ki_ideal));
                expect_true(kp_measured > 0.97 * kp_ideal && kp_measured < 1.03 * kp_ideal,
                            $sformatf("Kp %.6g, ideal %.6g", kp_measured, kp_ideal));
                end_case($sformatf("(Kp %.5f of %.5f, Ki %.6f of %.6f)",
                                   kp_measured, kp_ideal, ki_measured, ki_ideal));
            end
        end

        // Count the dither over 256 cycles at several fractions
        begin
            static int numerators[6] = '{1, 1, 77, 255, 154, 1};
            static int shifts[6]     = '{8, 1, 8, 8, 9, 20};
            foreach (numerators[f]) begin
                fraction = real'(numerators[f]) / (2.0 ** shifts[f]);
                begin_case($sformatf("sigma-delta mean at %.6f", fraction));
                {kp_mantissa, kp_shift} = {8'd0, 5'd0};
                load_preset(64);
                // a leading zero count reads +1/2, so the shift is one lower
                {ki_mantissa, ki_shift} = {8'(numerators[f]), 5'(shifts[f] - 1)};
                error = 0;
                zero_sign = 1'b1;
                step();
                zero_sign = 1'b0;
                carries = fine - 64;
                {ki_mantissa, ki_shift} = {8'd0, 5'd0};
                error = 0;
                for (int i = 1; i < 256; i++) begin
                    step();
                    expect_true(fine == 7'd64 || fine == 7'd65, "fine left 64..65");
                    carries += fine - 64;
                end
                expect_true(carries >= fraction * 256.0 - 1.0 && carries <= fraction * 256.0 + 1.0,
                            $sformatf("%0d carries for %.3f expected", carries, fraction * 256.0));
                if (shifts[f] <= 8)
                    expect_true(carries == numerators[f] << (8 - shifts[f]),
                                $sformatf("%0d carries, expected exactly %0d", carries, numerators[f] << (8 - shifts[f])));
                end_case($sformatf("(mean %.6f)", real'(carries) / 256.0));
            end
        end

        // Preset a fraction and count its dither
        begin_case("fractional preset");
        {kp_mantissa, kp_shift} = {8'd0, 5'd0};
        {ki_mantissa, ki_shift} = {8'd0, 5'd0};
        preset_fraction = 16'h4000;
        load_preset(40);
        expect_true(fine == 7'd40, "fine is not the preset's whole part on load");
        error = 0;
        carries = 0;
        for (int i = 0; i < 256; i++) begin
            step();
            expect_true(fine == 7'd40 || fine == 7'd41, "fine left 40..41");
            carries += fine - 40;
        end
        expect_true(carries == 64, $sformatf("%0d carries for a quarter LSB, expected 64", carries));
        preset_fraction = 16'h0000;
        end_case($sformatf("(mean %.4f)", real'(carries) / 256.0));

        // Saturate high, then reverse the error
        begin_case("saturation at 127 without wind-up");
        {kp_mantissa, kp_shift} = {8'd158, 5'd10};
        {ki_mantissa, ki_shift} = {8'd224, 5'd12};
        load_preset(120);
        error = 6'sd16;
        for (int i = 0; i < 300; i++) begin
            step();
            expect_true(fine <= 7'd127 && level <= TOP && integrator <= TOP, "code above 127");
        end
        expect_true(fine == 7'd127 && integrator == TOP && level == TOP, "not saturated at 127");
        error = -6'sd2;
        step();
        expect_true(level < TOP && integrator < TOP, "level still at 127 after reversal");
        value = 0;
        repeat (3) begin
            step();
            value += (fine < 7'd127);
        end
        expect_true(value > 0, "fine code stuck at 127");
        error = 0;
        end_case("");

        // Saturate low, then reverse the error
        begin_case("saturation at 0 without wind-up");
        load_preset(8);
        error = -6'sd16;
        for (int i = 0; i < 300; i++) begin
            step();
            expect_true(level >= 0 && integrator >= 0, "code below 0");
        end
        expect_true(fine == 7'd0 && integrator == 0 && level == 0, "not saturated at 0");
        error = 6'sd2;
        step();
        expect_true(level > 0 && integrator > 0, "level still at 0 after reversal");
        error = 0;
        end_case("");

        // Load a preset while running
        begin_case("preset load while running");
        {kp_mantissa, kp_shift} = {8'd158, 5'd10};
        {ki_mantissa, ki_shift} = {8'd224, 5'd17};
        error = 6'sd9;
        repeat (5) step();
        preset = 7'd33;
        preset_load = 1'b1;
        step();
        preset_load = 1'b0;
        expect_true(fine == 7'd33 && integrator == 33 * ONE && level == 33 * ONE, "preset not loaded");
        repeat (5) step();
        error  = 0;
        enable = 1'b0;
        end_case("");

        // Hold the filter and offset its output, as the calibration does
        begin_case("hold with offset");
        {kp_mantissa, kp_shift} = {8'd158, 5'd10};
        {ki_mantissa, ki_shift} = {8'd224, 5'd17};
        enable = 1'b1;
        load_preset(40);
        hold   = 1'b1;
        offset = 5'sd3;
        error  = 6'sd9;
        repeat (4) tick();
        expect_true(fine == 7'd43 && integrator == 40 * ONE && level == 40 * ONE,
                    $sformatf("fine %0d with offset +3 from 40", fine));
        offset = -5'sd5;
        tick();
        expect_true(fine == 7'd35 && integrator == 40 * ONE, $sformatf("fine %0d with offset -5 from 40", fine));
        load_preset(126);
        offset = 5'sd3;
        tick();
        expect_true(fine == 7'd127, $sformatf("fine %0d with offset +3 from 126", fine));
        hold   = 1'b0;
        offset = '0;
        error  = 0;
        load_preset(64);
        enable = 1'b0;
        end_case("");

        // Preset band, fine code and channel, then start tracking
        begin_case("top preset and track");
        write_register(0, 0);
        write_register(1, 12);
        write_register(2, 5);
        write_register(3, 40);
        tick();
        expect_true(top_band == 4'd5 && top_fine == 7'd40 && top_m == 5'd12 && top_restart,
                    $sformatf("band %0d fine %0d m %0d restart %b", top_band, top_fine, top_m, top_restart));
        {kp_mantissa, kp_shift} = {8'd158, 5'd10};
        {ki_mantissa, ki_shift} = {8'd224, 5'd17};
        model_load(40);
        write_register(0, 1);
        expect_true(top_restart, "restart fell on the write edge");
        @(negedge clk);
        expect_true(top_restart, "restart fell before a rising edge");
        @(posedge clk);
        #1;
        expect_true(!top_restart, "restart not released on the next rising edge");
        expect_true(top.restart_boundary, "boundary mirror released with restart");
        #99;

        // skip the word of the cycle in which the boundary flop still holds the dividers
        detector_cycle(16'h00FF, 1'b1);
        expect_true(!top.restart_boundary, "boundary mirror not released a cycle after restart");
        expect_true(top_fine == 7'd40, "fine moved on the word before the boundary release");
        detector_cycle(16'h00FF, 1'b1);
        expect_true(top_fine == 7'd40, "fine moved on the first word after release");
        for (int i = 0; i < 12; i++) begin
            detector_cycle(16'h00FF, 1'b1);
            model_update(8, 1'b0);
            expect_true(top_fine == 7'(model_fine), $sformatf("fine %0d, model %0d", top_fine, model_fine));
        end
        expect_true(top_fine > 7'd40, "fine did not rise with a leading reference");
        value = top_fine;
        for (int i = 0; i < 12; i++) begin
            detector_cycle(16'h0F0F, 1'b0);
            model_update(-8, 1'b0);
            expect_true(top_fine == 7'(model_fine), $sformatf("fine %0d, model %0d", top_fine, model_fine));
        end
        expect_true(top_fine < 7'(value), "fine did not fall with a lagging reference");
        end_case("");

        // Read the integrator and status through the port
        begin_case("top status read");
        read_register(9, data);
        value = data << 16;
        read_register(10, data);
        value = value | data;
        expect_true(value == model_integrator, $sformatf("integrator reads %h, model %h", value, model_integrator));
        // expect the manual state, bias ready and the fine code
        value = 16'h0800 | top_fine;
        read_register(8, data);
        expect_true(data == value, $sformatf("status %h with fine %0d", data, top_fine));
        end_case("");

        // Decode thermometer words with unit Ki
        begin_case("top error decode");
        write_register(5, {5'd7, 8'd128});
        write_register(4, 0);
        begin
            static logic [15:0] words[6] = '{16'h0001, 16'h00FF, 16'hFFFF, 16'h8421, 16'h0000, 16'h0003};
            static int          counts[6] = '{1, 8, 16, 4, 0, 2};
            for (int w = 0; w < 6; w++) begin
                for (int s = 0; s < 2; s++) begin
                    // each word, then a lagging zero word that reads -1/2
                    start = top.filter.integrator;
                    detector_cycle(words[w], s[0]);
                    detector_cycle(16'h0000, 1'b0);
                    expected = (s ? 2 * counts[w] + 1 : -2 * counts[w] - 1) - 1;
                    expect_true(top.filter.integrator - start == longint'(expected) * (ONE >>> 1),
                                $sformatf("word %h sign %0d moved %0d half steps", words[w], s,
                                          (top.filter.integrator - start) / (ONE >>> 1)));
                end
            end

            // flag a line still high at the capture as saturated one cycle later
            // The filter takes the word and sign alone, as the sampler leaves them
            // (up high reads slow, dn high fast).
            for (int line = 0; line < 2; line++) begin
                start = top.filter.integrator;
                detector_cycle(16'h0003, line == 0, line == 0, line == 1);
                expect_true(top.saturated && top.count == 5'd2,
                            $sformatf("%s high: saturated %b count %0d in the next cycle",
                                      line == 0 ? "up" : "dn", top.saturated, top.count));
                detector_cycle(16'h0000, 1'b0);
                expect_true(!top.saturated, "saturated held after the line fell");
                expected = (line == 0 ? 5 : -5) - 1;
                expect_true(top.filter.integrator - start == longint'(expected) * (ONE >>> 1),
                            $sformatf("%s high moved %0d half steps", line == 0 ? "up" : "dn",
                                      (top.filter.integrator - start) / (ONE >>> 1)));
            end
        end
        write_register(4, {5'd10, 8'd158});
        write_register(5, {5'd17, 8'd224});
        end_case("");

        // Write the fine preset while tracking
        begin_case("top fine write while tracking");
        write_register(3, 50);
        tick();
        expect_true(top_fine == 7'd50 && top.filter.integrator == 50 * ONE, "integrator not reloaded");
        end_case("");

        // Stop tracking and change the channel
        begin_case("top channel change");
        write_register(1, 13);
        tick();
        expect_true(top_m == 5'd12, "m changed while tracking");
        write_register(0, 0);
        tick();
        expect_true(top_restart && top_m == 5'd12 && top_fine == 7'd50, "restart or preset not applied");
        tick();
        expect_true(top_m == 5'd12, "m passed before the boundary flop held the dividers");
        tick();
        expect_true(top_m == 5'd13, "m not passed under restart");
        end_case("");

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    // stop a hung run
    initial begin
        #(PERIOD * 20000);
        $display("FAIL timeout");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

endmodule
