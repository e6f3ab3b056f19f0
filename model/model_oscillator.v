// Oscillator edges

`timescale 1fs/1fs

module model_oscillator (
    input  wire [3:0] band,
    input  wire [6:0] fine,
    output reg        clock_edge
);
    real f_low [0:15];
    real f_high [0:15];
    real phase_base, freq, target, wait_fs;
    realtime time_base;
    reg ready;
    event retuned;

    // frequency law of the band table
    // Codes are unknown until the logic's reset, and the code bridges then give zeros.
    function real law(input [3:0] band_code, input [6:0] fine_code);
        reg [3:0] b;
        reg [6:0] f;
        begin
            b = (^{band_code, fine_code} === 1'bx) ? 4'd0 : band_code;
            f = (^{band_code, fine_code} === 1'bx) ? 7'd0 : fine_code;
            law = f_low[b] * (1.0 + f / 127.0 * (f_high[b] / f_low[b] - 1.0));
        end
    endfunction

    // phase in cycles at the present time
    function real phase_now;
        phase_now = phase_base + freq * ($realtime - time_base) * 1.0e-15;
    endfunction

    initial begin
        ready = 1'b0;
        clock_edge = 1'b0;
        phase_base = 0.0;
        time_base = 0.0;
        target = 1.0;
    end

    // fold the phase into the base at every code change, then retune
    always @(band or fine) begin
        if (ready) begin
            phase_base = phase_now();
            time_base = $realtime;
            freq = law(band, fine);
            -> retuned;
        end
    end

    // start once the top has filled the band table
    task start;
        begin
            freq = law(band, fine);
            ready = 1'b1;
        end
    endtask

    // make one change of clock_edge at every whole cycle of phase
    // A code change reschedules the pending edge, so every edge time is exact to the
    // 1 fs resolution of the delay.
    initial begin
        wait (ready);
        forever begin
            wait_fs = (target - phase_base) / freq * 1.0e15 + time_base - $realtime;
            if (wait_fs < 0.0)
                wait_fs = 0.0;
            fork : pending
                begin
                    #(wait_fs);
                    clock_edge = ~clock_edge;
                    target = target + 1.0;
                end
                @(retuned);
            join_any
            disable pending;
        end
    end
endmodule
