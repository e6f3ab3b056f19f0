// Oscillator edges

`timescale 1fs/1fs

module model_oscillator (
    input  wire [3:0] band,
    input  wire [6:0] fine,
    output reg        clock_edge
);
    real f_low [0:15];
    real f_high [0:15];
    real knot_fs [0:255];
    real knot_error [0:255];
    real base_lsb, knot_time, knot_value;
    real phase_base, freq, slope, target, wait_fs, room;
    realtime time_base;
    integer knots, k, next_knot, found, settling_file, error_file;
    reg [255:0] name;
    reg ready;
    event retuned;

    // relative tail current error of the settling table, held beyond its ends
    function real error_at(input real now);
        integer i;
        begin
            error_at = knot_error[0];
            for (i = 0; i < knots; i = i + 1)
                if (knot_fs[i] <= now)
                    error_at = (i + 1 < knots && knot_fs[i + 1] > now)
                        ? knot_error[i] + (knot_error[i + 1] - knot_error[i])
                          * (now - knot_fs[i]) / (knot_fs[i + 1] - knot_fs[i])
                        : knot_error[i];
        end
    endfunction

    // rate of the relative error, per fs
    function real rate_at(input real now);
        integer i;
        begin
            rate_at = 0.0;
            for (i = 0; i + 1 < knots; i = i + 1)
                if (knot_fs[i] <= now && knot_fs[i + 1] > now)
                    rate_at = (knot_error[i + 1] - knot_error[i]) / (knot_fs[i + 1] - knot_fs[i]);
        end
    endfunction

    // frequency law of the band table with the tail current's error
    // Codes are unknown until the logic's reset, and the code bridges then give zeros.
    function real law(input [3:0] band_code, input [6:0] fine_code, input real error);
        reg [3:0] b;
        reg [6:0] f;
        begin
            b = (^{band_code, fine_code} === 1'bx) ? 4'd0 : band_code;
            f = (^{band_code, fine_code} === 1'bx) ? 7'd0 : fine_code;
            law = f_low[b] * (1.0 + (f + error * (base_lsb + f)) / 127.0 * (f_high[b] / f_low[b] - 1.0));
        end
    endfunction

    // change of the law's frequency per unit of relative error, Hz
    function real law_gain(input [3:0] band_code, input [6:0] fine_code);
        begin
            law_gain = law(band_code, fine_code, 1.0) - law(band_code, fine_code, 0.0);
        end
    endfunction

    // phase in cycles at the present time
    // The frequency is linear in time between code changes and knots, so the phase is quadratic.
    function real phase_now;
        real elapsed;
        begin
            elapsed = $realtime - time_base;
            phase_now = phase_base + (freq * elapsed + 0.5 * slope * elapsed * elapsed) * 1.0e-15;
        end
    endfunction

    // fold the phase into the base, then take the law at the present codes and error
    task retune;
        begin
            phase_base = phase_now();
            time_base = $realtime;
            freq = law(band, fine, error_at($realtime));
            slope = law_gain(band, fine) * rate_at($realtime);
            -> retuned;
        end
    endtask

    // report a settling file that cannot be read, in the model log
    task refuse(input [8 * 64 - 1:0] reason);
        begin
            error_file = $fopen("model_log.txt", "a");
            $fwrite(error_file, "E %0s\n", reason);
            $fclose(error_file);
            $finish;
        end
    endtask

    initial begin
        ready = 1'b0;
        clock_edge = 1'b0;
        phase_base = 0.0;
        time_base = 0.0;
        slope = 0.0;
        target = 1.0;
    end

    always @(band or fine)
        if (ready)
            retune;

    // read the settling table and start once the top has filled the band table
    task start;
        begin
            settling_file = $fopen("model_settling.txt", "r");
            if (settling_file == 0)
                refuse("no model_settling.txt");
            found = $fscanf(settling_file, "%s %f\n", name, base_lsb);
            if (found != 2 || name != "base_lsb" || base_lsb < 0.0)
                refuse("model_settling.txt has no base_lsb");
            found = $fscanf(settling_file, "%s %d\n", name, knots);
            if (found != 2 || name != "knots" || knots < 1 || knots > 256)
                refuse("model_settling.txt has no count of 1 to 256 knots");
            for (k = 0; k < knots; k = k + 1) begin
                found = $fscanf(settling_file, "%f %f\n", knot_time, knot_value);
                if (found != 2 || (k > 0 && knot_time <= knot_fs[k - 1]))
                    refuse("model_settling.txt has a garbled or unordered knot");
                knot_fs[k] = knot_time;
                knot_error[k] = knot_value;
            end
            if ($fscanf(settling_file, "%s", name) == 1)
                refuse("model_settling.txt runs on past its knots");
            $fclose(settling_file);
            time_base = $realtime;
            freq = law(band, fine, error_at($realtime));
            slope = law_gain(band, fine) * rate_at($realtime);
            ready = 1'b1;
        end
    endtask

    // retune at every knot of the settling table
    initial begin
        wait (ready);
        for (next_knot = 0; next_knot < knots; next_knot = next_knot + 1) begin
            if (knot_fs[next_knot] > $realtime) begin
                #(knot_fs[next_knot] - $realtime);
                retune;
            end
        end
    end

    // make one change of clock_edge at every whole cycle of phase
    // A code change or a knot reschedules the pending edge, so every edge time is exact to the
    // 1 fs resolution of the delay. The root is taken in the form that stays exact as the slope
    // goes to zero.
    initial begin
        wait (ready);
        forever begin
            room = freq * freq + 2.0 * slope * (target - phase_base) * 1.0e15;
            if (room < 0.0 || freq + $sqrt(room) <= 0.0)
                wait_fs = 1.0e12;
            else
                wait_fs = 2.0 * (target - phase_base) * 1.0e15 / (freq + $sqrt(room)) + time_base - $realtime;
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
