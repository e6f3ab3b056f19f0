// Oscillator edges against a code schedule

`timescale 1fs/1fs

module model_oscillator_tb;
    reg [3:0] band;
    reg [6:0] fine;
    wire clock_edge;
    integer b, log_file;

    model_oscillator oscillator (.band(band), .fine(fine), .clock_edge(clock_edge));

    // log every edge
    always @(clock_edge) $fwrite(log_file, "%0d\n", $time);

    // step the codes, with unknown codes for a while
    initial begin
        log_file = $fopen("oscillator_edges.txt", "w");
        for (b = 0; b < 16; b = b + 1) begin
            oscillator.f_low[b] = 4.0e9 + b * 3.0e8;
            oscillator.f_high[b] = 4.4e9 + b * 3.0e8;
        end
        band = 4'd2;
        fine = 7'd93;
        oscillator.start;
        #10000333 fine = 7'd92;
        #7500000 band = 4'd5;
        fine = 7'd0;
        #7500000 band = 4'bxxxx;
        #5000000 band = 4'd2;
        fine = 7'd127;
        #10000000 $fclose(log_file);
        $finish;
    end
endmodule
