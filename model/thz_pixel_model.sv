// Real-number model of the THz pixel: detector, capacitive-feedback amplifier, bias and wake-up.
`timescale 1ns/1ps

module thz_pixel_model #(
    // Defaults are first estimates, to be replaced by the model bench's tt figures
    parameter real    STEP_NS          = 50.0,
    parameter integer NOISE_SEED       = 1,
    parameter real    NOISE_SCALE      = 1.0,      // 0 for a noiseless run
    parameter integer BIAS_CYCLES      = 8,
    parameter integer SETTLE_CYCLES    = 6,

    // detector
    parameter real    RESPONSIVITY_VPW = 513.7,    // rectified voltage over available power, det falls
    parameter real    DETECTOR_R_OHM   = 105.0e3,  // at det
    parameter real    DETECTOR_C_F     = 40.0e-15, // det to ground besides Cin
    parameter real    DETECTOR_NOISE   = 42.0e-9,  // V/rtHz at 16 kHz, open circuit
    parameter real    DARK_NOISE       = 42.0e-9,  // V/rtHz at 16 kHz, the dark copy on inn

    // amplifier, per side
    parameter real    CIN_F            = 2.39e-12,
    parameter real    CF_F             = 70.0e-15,
    parameter real    CGATE_F          = 250.0e-15,
    parameter real    PSEUDO_R_OHM     = 20.0e9,
    parameter real    PSEUDO_NOISE     = 1.0e-15,  // A/rtHz of one pseudo-resistor
    parameter real    OTA_GAIN         = 890.0,    // differential, at low frequency
    parameter real    OTA_POLE1_HZ     = 7.0e3,
    parameter real    OTA_POLE2_HZ     = 40.0e6,
    parameter real    OTA_NOISE        = 60.0e-9,  // V/rtHz at 16 kHz, differential, referred to the gates

    // bias and supplies
    parameter real    VDDA_V           = 1.2,
    parameter real    VCM_V            = 0.47,
    parameter real    VGB_V            = 0.43,
    parameter real    TAU_BIAS_NS      = 400.0,
    parameter real    TAU_VGB_NS       = 600.0,
    parameter real    ACTIVE_CURRENT_A = 11.5e-6,  // vdda and ibias, awake
    parameter real    PD_CURRENT_A     = 30.0e-9
) (
    input  real  rf_power_w,
    input  logic pd,
    input  logic clk,
    output logic ready,
    output real  outp,
    output real  outn,
    output real  vgb,
    output real  supply_current_a
);

    localparam real PI    = 3.14159265358979;
    localparam real STEP  = STEP_NS * 1.0e-9;
    localparam real CGSUM = CIN_F + CF_F + CGATE_F;

    // Each first-order lag is discretised exactly: x += (target - x) * (1 - exp(-T/tau)).
    localparam real INPUT_LAG = 1.0 - $exp(-STEP / (DETECTOR_R_OHM * (CIN_F + DETECTOR_C_F)));
    localparam real POLE1_LAG = 1.0 - $exp(-2.0 * PI * OTA_POLE1_HZ * STEP);
    localparam real POLE2_LAG = 1.0 - $exp(-2.0 * PI * OTA_POLE2_HZ * STEP);
    localparam real BIAS_LAG  = 1.0 - $exp(-STEP_NS / TAU_BIAS_NS);
    localparam real VGB_LAG   = 1.0 - $exp(-STEP_NS / TAU_VGB_NS);

    // White noise held for one step has a one-sided density of sigma^2 * 2T.
    localparam real NOISE_BAND = $sqrt(1.0 / (2.0 * STEP));

    // WAKE-UP LOGIC
    logic clk_seq, rstn_seq, en_seq, rst_seq, ready_seq;
    logic en, rst;

    thz_wake wake (
        .clk(clk), .pd(pd),
        .en_seq(en_seq), .rst_seq(rst_seq), .ready_seq(ready_seq),
        .clk_seq(clk_seq), .rstn_seq(rstn_seq),
        .en(en), .rst(rst), .ready(ready)
    );

    thz_sequencer #(.BIAS_CYCLES(BIAS_CYCLES), .SETTLE_CYCLES(SETTLE_CYCLES)) sequencer (
        .clk(clk_seq), .rstn(rstn_seq),
        .en(en_seq), .rst(rst_seq), .ready(ready_seq)
    );

    // STATE
    integer seed = NOISE_SEED;
    real bias    = 0.0;  // bias currents and Vcm, fraction of final
    real gate    = 0.0;  // vgb, fraction of final
    real emf     = 0.0;  // rectified voltage, det minus dark, with their noise
    real det     = 0.0;  // after the input pole
    real charge  = 0.0;  // on the gates beside Cin and Cf, differential
    real vg      = 0.0;  // gatep - gaten
    real stage1  = 0.0;  // OTA after its first pole
    real vout    = 0.0;  // outp - outn
    real vcm     = 0.0;

    function automatic real white(input real density);
        white = NOISE_SCALE * density * NOISE_BAND * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    function automatic real clip(input real value);
        clip = value < 0.0 ? 0.0 : (value > VDDA_V ? VDDA_V : value);
    endfunction

    initial begin
        outp = 0.0;
        outn = 0.0;
        vgb = 0.0;
        supply_current_a = PD_CURRENT_A;
    end

    always begin
        #(STEP_NS);

        // BIAS AND GATE BIAS
        if (en) begin
            bias += (1.0 - bias) * BIAS_LAG;
            gate += (1.0 - gate) * VGB_LAG;
        end else begin
            bias = 0.0;
            gate = 0.0;
        end

        // DETECTOR AND INPUT POLE
        // det and the dark copy add their thermal noise in power.
        emf = -RESPONSIVITY_VPW * rf_power_w
              + white($sqrt(DETECTOR_NOISE * DETECTOR_NOISE + DARK_NOISE * DARK_NOISE));
        det += (emf - det) * INPUT_LAG;

        // AMPLIFIER
        // The gates hold Cin * det + Cf * (outn - outp) + charge over their whole
        // capacitance. The pseudo-resistors move the charge towards the outputs,
        // which sets the high-pass, and the OTA's two poles close the loop one
        // step late, which is far above its crossover.
        if (!en || rst) begin
            charge = -CIN_F * det;
            vg = 0.0;
            stage1 = 0.0;
            vout = 0.0;
        end else begin
            vg = (CIN_F * det - CF_F * vout + charge) / CGSUM;
            charge += STEP * ((-vout - vg) / PSEUDO_R_OHM + white($sqrt(2.0) * PSEUDO_NOISE));
            stage1 += (OTA_GAIN * (vg + white(OTA_NOISE)) - stage1) * POLE1_LAG;
            vout += (stage1 - vout) * POLE2_LAG;
        end

        // OUTPUTS
        vcm = VCM_V * bias;
        if (pd) begin
            outp = 0.0;
            outn = 0.0;
            vgb = 0.0;
            supply_current_a = PD_CURRENT_A;
        end else begin
            outp = clip(vcm + vout / 2.0);
            outn = clip(vcm - vout / 2.0);
            vgb = VGB_V * gate;
            supply_current_a = PD_CURRENT_A + ACTIVE_CURRENT_A * bias;
        end
    end

endmodule
