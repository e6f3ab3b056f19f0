// Loop model around the logic

`timescale 1fs/1fs

module model_top (
    input  wire        ref_clock,
    input  wire [15:0] tdc_word_in,
    input  wire        tdc_sign_in,
    input  wire        tdc_up_in,
    input  wire        tdc_dn_in,
    output wire [3:0]  band,
    output wire [6:0]  fine,
    output reg         restart_out,
    output wire        lock,
    output reg         ref_out,
    output reg         div_out
);
    reg signed [63:0] step_fs, offset_fs, settle_fs, slope, range;
    reg signed [63:0] divider_delay_fs, release_delay_fs, reset_release_fs;
    reg signed [63:0] transistor_detector;
    reg signed [63:0] bus_cycle, bus_addr, bus_data, bus_write;
    reg signed [63:0] hertz;
    integer b;
    reg [255:0] name;
    integer setup_file, bus_file, log_file, found, cycle;
    reg bus_pending;

    reg rst_n, restart_boundary, restart_buffered, write;
    reg [3:0] addr, addr_sampled;
    reg [15:0] wdata;
    wire [15:0] rdata, model_word, tdc_word;
    wire restart, div, model_sign, model_up, model_dn, tdc_sign, tdc_up, tdc_dn;
    wire filter_boost, filter_bypass;
    wire [4:0] m;
    wire clock_edge;

    // read one setting by name, in the order Python writes them
    task setting(input [255:0] expected, output reg signed [63:0] value);
        begin
            found = $fscanf(setup_file, "%s %d\n", name, value);
            if (found != 2 || name != expected) begin
                $fwrite(log_file, "E setting %0s missing from model_setup.txt\n", expected);
                $fflush(log_file);
                $finish;
            end
        end
    endtask

    // read the settings
    initial begin
        log_file = $fopen("model_log.txt", "w");
        setup_file = $fopen("model_setup.txt", "r");
        if (setup_file == 0) begin
            $fwrite(log_file, "E no model_setup.txt\n");
            $fflush(log_file);
            $finish;
        end
        setting("step_fs", step_fs);
        setting("offset_fs", offset_fs);
        setting("settle_fs", settle_fs);
        setting("slope", slope);
        setting("range", range);
        setting("divider_delay_fs", divider_delay_fs);
        setting("release_delay_fs", release_delay_fs);
        setting("reset_release_fs", reset_release_fs);
        setting("transistor_detector", transistor_detector);
        for (b = 0; b < 16; b = b + 1) begin
            setting("f_low_hz", hertz);
            oscillator.f_low[b] = hertz;
            setting("f_high_hz", hertz);
            oscillator.f_high[b] = hertz;
        end
        oscillator.start;
        $fclose(setup_file);
        $fwrite(log_file, "S step %0d offset %0d settle %0d slope %0d range %0d\n",
                step_fs, offset_fs, settle_fs, slope, range);
        $fflush(log_file);
    end

    // pulse the reset, since a level held from time zero resets nothing
    initial begin
        rst_n = 1'b1;
        #200000 rst_n = 1'b0;
        #(reset_release_fs - 200000) rst_n = 1'b1;
    end

    // number the reference cycles
    initial cycle = -1;

    // drive the register port from the listed operations, each set up on a falling edge
    initial begin
        addr = 4'd0;
        wdata = 16'd0;
        write = 1'b0;
        bus_file = $fopen("bus.txt", "r");
        found = $fscanf(bus_file, "%d %d %d %d\n", bus_cycle, bus_addr, bus_data, bus_write);
        bus_pending = found == 4;
    end

    always @(negedge ref_clock) begin
        write = 1'b0;
        if (bus_pending && bus_cycle == cycle + 1) begin
            addr = bus_addr[3:0];
            wdata = bus_data[15:0];
            write = bus_write[0];
            found = $fscanf(bus_file, "%d %d %d %d\n", bus_cycle, bus_addr, bus_data, bus_write);
            bus_pending = found == 4;
        end
    end

    // retime restart on the reference as the boundary flop does, and delay it by the flop and
    // inverter, which the fits give as the reference edge to the release
    initial begin
        restart_boundary = 1'b1;
        restart_buffered = 1'b1;
    end
    always @(posedge ref_clock) restart_boundary <= restart;
    always @(restart_boundary) restart_buffered <= #(release_delay_fs) restart_boundary;

    model_oscillator oscillator (.band(band), .fine(fine), .clock_edge(clock_edge));

    model_divider divider (
        .clock_edge(clock_edge), .restart(restart_buffered), .m(m), .delay_fs(divider_delay_fs),
        .div(div)
    );

    model_detector detector (
        .ref_clock(ref_clock), .div(div), .reset(restart_buffered), .step_fs(step_fs),
        .offset_fs(offset_fs), .settle_fs(settle_fs), .slope(slope), .range(range),
        .word(model_word), .sign(model_sign), .up(model_up), .dn(model_dn)
    );

    // take the detector from the transistors where they are in the deck
    assign tdc_word = transistor_detector != 0 ? tdc_word_in : model_word;
    assign tdc_sign = transistor_detector != 0 ? tdc_sign_in : model_sign;
    assign tdc_up = transistor_detector != 0 ? tdc_up_in : model_up;
    assign tdc_dn = transistor_detector != 0 ? tdc_dn_in : model_dn;

    // pass edges to the transistor detector only when it is there
    initial begin
        ref_out = 1'b0;
        div_out = 1'b0;
        restart_out = 1'b1;
    end
    always @(ref_clock) if (transistor_detector != 0) ref_out = ref_clock;
    always @(div) if (transistor_detector != 0) div_out = div;
    always @(restart_buffered) if (transistor_detector != 0) restart_out = restart_buffered;

    knitclock_logic logic_core (
        .clk(ref_clock), .rst_n(rst_n), .tdc_word(tdc_word), .tdc_sign(tdc_sign), .tdc_up(tdc_up),
        .tdc_dn(tdc_dn), .addr(addr), .wdata(wdata), .write(write), .band(band), .fine(fine),
        .restart(restart), .m(m), .lock(lock), .rdata(rdata), .filter_boost(filter_boost),
        .filter_bypass(filter_bypass)
    );

    // log every edge and every capture
    always @(posedge ref_clock) begin
        cycle = cycle + 1;
        addr_sampled = addr;
        $fwrite(log_file, "R %0d %0d\n", cycle, $time);
    end

    always @(posedge div) $fwrite(log_file, "D %0d\n", $time);

    always @(negedge ref_clock) begin
        $fwrite(log_file, "C %0d %h %b %b %b %0d %0d %b %b %0d %h %b %.6f\n", cycle, tdc_word, tdc_sign, tdc_up,
                tdc_dn, band, fine, restart_boundary, lock, addr_sampled, rdata, rst_n, oscillator.phase_now());
        $fflush(log_file);
    end
endmodule
