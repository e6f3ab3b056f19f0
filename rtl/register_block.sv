// Register block
`timescale 1ps/1ps

module register_block (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [3:0]         addr,
    input  logic [15:0]        wdata,
    input  logic               write,
    output logic [15:0]        rdata,
    output logic               track,
    output logic               acquire,
    output logic               automatic_mode,
    output logic [4:0]         channel,
    output logic               channel_write,
    output logic [3:0]         band,
    output logic [6:0]         fine_preset,
    output logic [15:0]        fraction_preset,
    output logic               preset_write,
    output logic [12:0]        kp,
    output logic [12:0]        ki,
    output logic [12:0]        kp_acquire,
    output logic [12:0]        ki_acquire,
    input  logic               gain_load,
    input  logic               gain_default,
    input  logic [12:0]        kp_calibrated,
    input  logic [12:0]        ki_calibrated,
    input  logic [15:0]        calibrated_k,
    input  logic               calibration_failed,
    input  logic               bias_ready,
    input  logic               lock,
    input  logic [3:0]         state,
    input  logic [6:0]         fine,
    input  logic               restart,
    input  logic signed [31:0] integrator
);

    // addresses
    localparam logic [3:0] CONTROL         = 4'h0;
    localparam logic [3:0] CHANNEL         = 4'h1;
    localparam logic [3:0] BAND            = 4'h2;
    localparam logic [3:0] FINE            = 4'h3;
    localparam logic [3:0] KP              = 4'h4;
    localparam logic [3:0] KI              = 4'h5;
    localparam logic [3:0] KP_ACQUIRE      = 4'h6;
    localparam logic [3:0] KI_ACQUIRE      = 4'h7;
    localparam logic [3:0] STATUS          = 4'h8;
    localparam logic [3:0] INTEGRATOR_HIGH = 4'h9;
    localparam logic [3:0] INTEGRATOR_LOW  = 4'hA;
    localparam logic [3:0] FRACTION        = 4'hB;
    localparam logic [3:0] CAL_K           = 4'hC;

    // gains for K = 0.65 as {shift, mantissa}
    // Tracking gives alpha = 0.1 with zeta = 1.5. The acquisition gear doubles
    // alpha at the same zeta, so its Ki is four times larger.
    localparam logic [12:0] KP_RESET         = {5'd10, 8'd158};
    localparam logic [12:0] KI_RESET         = {5'd17, 8'd224};
    localparam logic [12:0] KP_ACQUIRE_RESET = {5'd9,  8'd158};
    localparam logic [12:0] KI_ACQUIRE_RESET = {5'd15, 8'd224};

    logic [15:0] integrator_high, integrator_low;
    logic [15:0] read_value;
    logic        channel_legal, gain_legal, checked, refused;

    assign integrator_high = integrator[31:16];

    // check channel and gain writes
    // A gain is zero or has a mantissa of at least 64 and a shift of at most
    // 23, where the filter's half gain is still exact.
    assign channel_legal = wdata >= 16'd10 && wdata <= 16'd16;
    assign gain_legal    = wdata == 16'd0
                        || (wdata[15:13] == 3'd0 && wdata[7:6] != 2'd0 && wdata[12:8] <= 5'd23);
    assign checked       = addr == CHANNEL || (addr >= KP && addr <= KI_ACQUIRE);

    // write registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            track           <= 1'b0;
            acquire         <= 1'b0;
            automatic_mode  <= 1'b1;
            channel         <= 5'd16;
            channel_write   <= 1'b0;
            band            <= 4'd8;
            fine_preset     <= 7'd64;
            fraction_preset <= 16'd0;
            preset_write    <= 1'b0;
            kp              <= KP_RESET;
            ki              <= KI_RESET;
            kp_acquire      <= KP_ACQUIRE_RESET;
            ki_acquire      <= KI_ACQUIRE_RESET;
            refused         <= 1'b0;
        end else begin
            preset_write  <= write && addr == FINE;
            channel_write <= write && addr == CHANNEL && channel_legal;
            if (write && checked)
                refused <= addr == CHANNEL ? !channel_legal : !gain_legal;
            if (write) begin
                case (addr)
                    CONTROL:    {automatic_mode, acquire, track} <= wdata[2:0];
                    CHANNEL:    if (channel_legal) channel <= wdata[4:0];
                    BAND:       band            <= wdata[3:0];
                    FINE:       fine_preset     <= wdata[6:0];
                    FRACTION:   fraction_preset <= wdata;
                    KP:         if (gain_legal) kp         <= wdata[12:0];
                    KI:         if (gain_legal) ki         <= wdata[12:0];
                    KP_ACQUIRE: if (gain_legal) kp_acquire <= wdata[12:0];
                    KI_ACQUIRE: if (gain_legal) ki_acquire <= wdata[12:0];
                    default:    ;
                endcase
            end

            // take the calibrated gains, or the reset gains after a failed calibration
            if (gain_load) begin
                kp <= kp_calibrated;
                ki <= ki_calibrated;
            end else if (gain_default) begin
                kp <= KP_RESET;
                ki <= KI_RESET;
            end
        end
    end

    // select the read value
    always_comb begin
        case (addr)
            CONTROL:         read_value = {13'd0, automatic_mode, acquire, track};
            CHANNEL:         read_value = {11'd0, channel};
            BAND:            read_value = {12'd0, band};
            FINE:            read_value = {9'd0, fine_preset};
            KP:              read_value = {3'd0, kp};
            KI:              read_value = {3'd0, ki};
            KP_ACQUIRE:      read_value = {3'd0, kp_acquire};
            KI_ACQUIRE:      read_value = {3'd0, ki_acquire};
            STATUS:          read_value = {state, bias_ready, refused, calibration_failed, restart, lock, fine};
            INTEGRATOR_HIGH: read_value = integrator_high;
            INTEGRATOR_LOW:  read_value = integrator_low;
            FRACTION:        read_value = fraction_preset;
            CAL_K:           read_value = calibrated_k;
            default:         read_value = 16'd0;
        endcase
    end

    // register the read port
    // Presenting INTEGRATOR_HIGH also latches the low half, so the two reads
    // of a running integrator belong to the same cycle.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rdata          <= 16'd0;
            integrator_low <= 16'd0;
        end else begin
            rdata <= read_value;
            if (addr == INTEGRATOR_HIGH)
                integrator_low <= integrator[15:0];
        end
    end

endmodule
