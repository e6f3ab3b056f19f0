// Oscillator, dividers and detector model
`timescale 1ps/1fs

module loop_plant (
    input  logic        reference,
    input  logic [3:0]  band,
    input  logic [6:0]  fine,
    input  logic        restart,
    input  logic [4:0]  m,
    input  logic        filter_boost,
    input  logic        filter_bypass,
    output logic [15:0] tdc_word,
    output logic        tdc_sign,
    output logic        tdc_up,
    output logic        tdc_dn
);

    // band table from the sign-off oscillator run at tt in the README results
    // Band 0 at fine 0 gives 3.18 GHz and band 15 at fine 127 gives 11.75 GHz,
    // so with geometric bands and a fine span of 1.5 spacings the spacing is
    // (11.75 / 3.18) ^ (1 / 16.5) = 1.0824.
    localparam real LOWEST_HZ = 3.18e9;
    localparam real SPACING   = 1.0824;

    // detector of the tt corner
    localparam real STEP_PS   = 6.8;
    real step_ps = STEP_PS;
    localparam real SETTLE_PS = 150.0;

    // settings the testbench changes
    real fine_scale    = 1.0;
    real latency_ps    = 100.0;
    bit  dead          = 1'b0;
    bit  divider_stuck = 1'b0;

    // state of the model
    real  frequency_hz = 0.0;
    real  phase        = 0.0;
    real  updated_ps   = 0.0;
    real  reference_ps = 0.0;
    real  divider_ps   = 0.0;
    real  last_error_ps = 0.0;
    int   comparisons  = 0;
    bit   running      = 1'b0;
    bit   up_state     = 1'b0;
    bit   dn_state     = 1'b0;
    logic held         = 1'b1;
    event retime;

    // retime restart on the reference, as the kit flop at the boundary does
    always @(posedge reference) held <= restart;

    // count divider releases while the bias start path is on
    // The tail current is still settling then, so a search trial would be
    // decided on the wrong frequency.
    int early_releases = 0;
    always @(negedge held)
        if (filter_boost || filter_bypass)
            early_releases++;

    // output frequency of a code, geometric bands with a scaled fine span
    // The scale turns the fine span about code 64, so band centres stay put.
    function automatic real code_hz(input int band_code, input int fine_code);
        real low, span, centre;
        low    = LOWEST_HZ * (SPACING ** band_code);
        span   = low * (SPACING ** 1.5 - 1.0);
        centre = low + span * 64.0 / 127.0;
        return centre + fine_scale * span * (fine_code - 64) / 127.0;
    endfunction

    // fine gain K at a code in TDC steps per reference cycle per LSB
    function automatic real gain_k(input int band_code, input int fine_code);
        real per_code;
        per_code = code_hz(band_code, fine_code + 1) - code_hz(band_code, fine_code);
        return 4000.0 * per_code / code_hz(band_code, fine_code) / step_ps;
    endfunction

    // fine scale that gives a fine gain K at an output frequency
    function automatic real scale_for_k(input int band_code, input real hz, input real k);
        real span;
        span = LOWEST_HZ * (SPACING ** band_code) * (SPACING ** 1.5 - 1.0);
        return k * hz * step_ps / (4000.0 * span / 127.0);
    endfunction

    // advance the divider count to now
    task automatic advance();
        if (running && !divider_stuck)
            phase += frequency_hz * 1.0e-12 * ($realtime - updated_ps);
        updated_ps = $realtime;
    endtask

    // delay the next divider edge, as a phase step
    task automatic shift_divider(input real shift_ps);
        advance();
        phase -= shift_ps * 1.0e-12 * frequency_hz;
        -> retime;
    endtask

    // follow the codes, the retimed restart and the settings
    always @(band or fine or held or dead or divider_stuck) begin
        advance();
        frequency_hz = dead ? 0.0 : code_hz(band, fine);
        if (held) begin
            running = 1'b0;
            phase   = 0.0;
        end else if (!running) begin
            // the first edge falls N output periods plus the latency after the release
            running = 1'b1;
            phase   = -latency_ps * 1.0e-12 * frequency_hz;
        end
        -> retime;
    end

    initial begin
        tdc_word = '0;
        tdc_sign = 1'b0;
        tdc_up   = 1'b0;
        tdc_dn   = 1'b0;
    end

    // compare the two edges and write the word after it settles
    // The detector state is kept in blocking variables, so a reference and a
    // divider edge in the same time step still pair up and reset it.
    task automatic compare(input real early_ps, input real late_ps, input bit reference_led);
        int   count;
        real  difference;
        difference = late_ps - early_ps;
        count = difference >= 16.0 * step_ps ? 16 : $rtoi(difference / step_ps);
        last_error_ps = reference_led ? difference : -difference;
        comparisons++;
        up_state = 1'b0;
        dn_state = 1'b0;
        tdc_up <= 1'b0;
        tdc_dn <= 1'b0;
        tdc_word <= #(SETTLE_PS) 16'((17'd1 << count) - 17'd1);
        tdc_sign <= #(SETTLE_PS) reference_led;
    endtask

    // clear the detector while the retimed restart is high
    always @(posedge held) begin
        up_state = 1'b0;
        dn_state = 1'b0;
        tdc_up   <= 1'b0;
        tdc_dn   <= 1'b0;
        tdc_word <= '0;
        tdc_sign <= 1'b0;
    end

    // reference edge at the detector
    // The detector sees the retimed restart before this edge moves it, as the
    // boundary flop's output does on the chip. The sign sampler reads dn on
    // the up edge, so a reference edge that comes first sets the sign at once.
    always @(posedge reference) begin
        if (held) begin
            up_state = 1'b0;
            dn_state = 1'b0;
            tdc_up   <= 1'b0;
            tdc_dn   <= 1'b0;
            tdc_word <= '0;
            tdc_sign <= 1'b0;
        end else if (dn_state) begin
            compare(divider_ps, $realtime, 1'b0);
        end else if (!up_state) begin
            up_state     = 1'b1;
            tdc_up       <= 1'b1;
            tdc_sign     <= #(SETTLE_PS) 1'b1;
            reference_ps = $realtime;
        end
    end

    // divider edges
    initial begin : divider
        real wait_ps;
        int  ratio;
        forever begin
            ratio = 2 * m;
            advance();
            if (!running || divider_stuck || frequency_hz <= 0.0) begin
                @(retime);
            end else if (phase >= ratio - 1.0e-4) begin
                phase -= ratio;
                if (!held) begin
                    if (up_state) begin
                        compare(reference_ps, $realtime, 1'b1);
                    end else if (!dn_state) begin
                        dn_state   = 1'b1;
                        tdc_dn     <= 1'b1;
                        divider_ps = $realtime;
                    end
                end
            end else begin
                wait_ps = (ratio - phase) / (frequency_hz * 1.0e-12);
                fork
                    #(wait_ps);
                    @(retime);
                join_any
                disable fork;
            end
        end
    end

endmodule
