// Behavioural oscillator

`include "constants.vams"
`include "disciplines.vams"

module oscillator_law(band3, band2, band1, band0, fine6, fine5, fine4, fine3, fine2, fine1, fine0,
                      settling, control, phase);
    input band3, band2, band1, band0, fine6, fine5, fine4, fine3, fine2, fine1, fine0, settling;
    output control, phase;
    electrical band3, band2, band1, band0, fine6, fine5, fine4, fine3, fine2, fine1, fine0;
    electrical settling, control, phase;

    // clk_out at fine 0 and fine 127 of every band, Hz
    parameter real f_low0 = 3.0e9 from (0:inf);
    parameter real f_low1 = 3.0e9 from (0:inf);
    parameter real f_low2 = 3.0e9 from (0:inf);
    parameter real f_low3 = 3.0e9 from (0:inf);
    parameter real f_low4 = 3.0e9 from (0:inf);
    parameter real f_low5 = 3.0e9 from (0:inf);
    parameter real f_low6 = 3.0e9 from (0:inf);
    parameter real f_low7 = 3.0e9 from (0:inf);
    parameter real f_low8 = 3.0e9 from (0:inf);
    parameter real f_low9 = 3.0e9 from (0:inf);
    parameter real f_low10 = 3.0e9 from (0:inf);
    parameter real f_low11 = 3.0e9 from (0:inf);
    parameter real f_low12 = 3.0e9 from (0:inf);
    parameter real f_low13 = 3.0e9 from (0:inf);
    parameter real f_low14 = 3.0e9 from (0:inf);
    parameter real f_low15 = 3.0e9 from (0:inf);
    parameter real f_high0 = 3.0e9 from (0:inf);
    parameter real f_high1 = 3.0e9 from (0:inf);
    parameter real f_high2 = 3.0e9 from (0:inf);
    parameter real f_high3 = 3.0e9 from (0:inf);
    parameter real f_high4 = 3.0e9 from (0:inf);
    parameter real f_high5 = 3.0e9 from (0:inf);
    parameter real f_high6 = 3.0e9 from (0:inf);
    parameter real f_high7 = 3.0e9 from (0:inf);
    parameter real f_high8 = 3.0e9 from (0:inf);
    parameter real f_high9 = 3.0e9 from (0:inf);
    parameter real f_high10 = 3.0e9 from (0:inf);
    parameter real f_high11 = 3.0e9 from (0:inf);
    parameter real f_high12 = 3.0e9 from (0:inf);
    parameter real f_high13 = 3.0e9 from (0:inf);
    parameter real f_high14 = 3.0e9 from (0:inf);
    parameter real f_high15 = 3.0e9 from (0:inf);

    // tail current at fine 0 in fine LSB, which scales the relative error on settling
    parameter real base_lsb = 0.0 from [0:inf);

    real low, high, freq;
    integer band, fine;

    analog begin
        // read the codes, 0 or 1 V a bit
        band = 8 * (V(band3) > 0.5) + 4 * (V(band2) > 0.5) + 2 * (V(band1) > 0.5) + (V(band0) > 0.5);
        fine = 64 * (V(fine6) > 0.5) + 32 * (V(fine5) > 0.5) + 16 * (V(fine4) > 0.5)
             + 8 * (V(fine3) > 0.5) + 4 * (V(fine2) > 0.5) + 2 * (V(fine1) > 0.5) + (V(fine0) > 0.5);

        // look up the band
        case (band)
            0: begin low = f_low0; high = f_high0; end
            1: begin low = f_low1; high = f_high1; end
            2: begin low = f_low2; high = f_high2; end
            3: begin low = f_low3; high = f_high3; end
            4: begin low = f_low4; high = f_high4; end
            5: begin low = f_low5; high = f_high5; end
            6: begin low = f_low6; high = f_high6; end
            7: begin low = f_low7; high = f_high7; end
            8: begin low = f_low8; high = f_high8; end
            9: begin low = f_low9; high = f_high9; end
            10: begin low = f_low10; high = f_high10; end
            11: begin low = f_low11; high = f_high11; end
            12: begin low = f_low12; high = f_high12; end
            13: begin low = f_low13; high = f_high13; end
            14: begin low = f_low14; high = f_high14; end
            default: begin low = f_low15; high = f_high15; end
        endcase

        // tune linearly across the band, the tail current's relative error moving the code
        freq = low * (1.0 + (fine + V(settling) * (base_lsb + fine)) / 127.0 * (high / low - 1.0));

        // give the frequency in GHz as a control voltage, and the phase in cycles
        // The phase has no DC solution, so the transient starts with uic.
        I(control) <+ V(control) - 1.0e-9 * freq;
        I(phase) <+ ddt(V(phase)) - freq;
    end
endmodule
