// Real-number model of the Yerzo analog macro in its gain-of-10 stage, stepped by pins[4].
`timescale 1ns / 1ps

// The defaults are benches/model.py's figures for the extracted core at tt on mismatch sample 28.
module yerzo_model #(
    parameter real STEP_S         = 10e-9,
    parameter real VIN_V          = 0.020,     // input above VREF
    parameter real VREF_V         = 1.0,

    // MAIN AMPLIFIER IN THE GAIN-OF-10 STAGE
    parameter real ALPHA1         = 0.1007,    // null ratio at N1
    parameter real VOS1_V         = -1.737e-3, // raw offset, referred to INP
    parameter real STAGE_GAIN     = 9.975,     // DC gain from INP to OUT, both less VREF
    parameter real STAGE_FEEDBACK = 0.1000,    // INN over OUT, both less VREF
    parameter real TAU_STAGE_S    = 0.200e-6,  // closed-loop pole with 10 pF and 10 kohm

    // NULLING AMPLIFIER
    parameter real A2_GAIN        = 28280.0,
    parameter real ALPHA2         = 0.2964,    // null ratio at N2
    parameter real VOS2_V         = -1.322e-3, // raw offset, referred to AP
    parameter real TAU_NULL_A_S   = 0.2745e-6, // A2's own loop through N2 and CA, one over its unity-gain frequency
    parameter real TAU_NULL_B_S   = 0.806e-6,  // null loop through N1 and CB, the same without the stage's pole

    // SWITCHES
    parameter real STEP_CA_V      = -85e-6,    // N2 as SA2 opens
    parameter real STEP_CB_V      = -112e-6,   // N1 as SB2 opens
    parameter real GAP_CA_V       = 306e-6,    // N2 as SA2 closes after the gap, from A2's drift
    parameter real GAP_CB_V       = -12e-6,    // N1 as SB2 closes after the gap
    parameter real RELEASE_CA_V   = 67e-3,     // N2 as SA2 first closes after reset

    // BIAS
    parameter real BIAS_DELAY_S   = 17e-9,     // PD falling to the start of the bias
    parameter real BIAS_TAU_S     = 29e-9,
    parameter real LP_SLOWDOWN    = 4.0,       // every bias current is a quarter in the low-power range

    // COMMON MODE
    parameter real CM1_V_PER_V     = 0.0,      // A1's offset per volt of common mode at its inputs
    parameter real CM2_V_PER_V     = 0.0,      // A2's, the same
    parameter real CM_AMPLITUDE_V  = 0.0,      // sine on VREF and the input together
    parameter real CM_FREQUENCY_HZ = 1e3
) (
    input  logic [4:0]  pins,        // {step, range_q, pd_q, phr, ph}
    output logic [23:0] code         // OUT in microvolts
);

    localparam real CODE_MAX = 16777215.0;
    localparam real TWO_PI   = 6.283185307179586;

    // OUT follows VREF with a gain of G times the feedback ratio, short of one by G over A1's gain,
    // so a common mode that moves VREF leaves this share, input-referred, even without A1's term.
    localparam real FOLLOW_ERROR = STAGE_FEEDBACK - 1.0 / STAGE_GAIN;

    logic step, range_q, pd_q, phr, ph;
    assign {step, range_q, pd_q, phr, ph} = pins;

    // STATE
    // Voltages are OUT less VREF, and N1 and N2 less VNR.
    real  awake_s;                   // time since PD fell
    real  out_v, n1_v, n2_v;
    logic phase_a_was, phase_b_was;
    longint unsigned steps;          // since the start, for the common-mode sine

    real  awake_next, out_next, n1_next, n2_next;
    real  slowdown, bias, error_a2, loop_a, null_a, settle_stage, settle_ca, settle_cb;
    real  common, common_next;
    logic reset, phase_a, phase_b;

    always_comb begin
        reset    = pd_q | phr;
        phase_a  = ph & ~reset;
        phase_b  = ~ph & ~reset;
        slowdown = range_q ? 1.0 : LP_SLOWDOWN;

        // COMMON MODE
        common      = CM_AMPLITUDE_V * $sin(TWO_PI * CM_FREQUENCY_HZ * STEP_S * real'(steps));
        common_next = CM_AMPLITUDE_V * $sin(TWO_PI * CM_FREQUENCY_HZ * STEP_S * real'(steps + 1));

        // BIAS START-UP
        awake_next = pd_q ? 0.0 : awake_s + STEP_S;
        if (pd_q || awake_s < BIAS_DELAY_S)
            bias = 0.0;
        else
            bias = 1.0 - $exp(-(awake_s - BIAS_DELAY_S) / (BIAS_TAU_S * slowdown));

        // NULLING AMPLIFIER
        // A2's one pole is set by the held capacitor that it drives, so that each loop keeps its own
        // unity-gain frequency. In phase A, AP sits on INN and A2 nulls itself through N2, which
        // settles exponentially on its null. In phase B, AP sits on INP and A2 drives N1. The
        // common mode moves A2's offset in both phases, and N2 holds what phase A saw of it.
        loop_a    = A2_GAIN * ALPHA2;
        null_a    = A2_GAIN * (VOS2_V + CM2_V_PER_V * common) / (1.0 + loop_a);
        settle_ca = 1.0 - $exp(-STEP_S * (1.0 + loop_a) / (TAU_NULL_A_S * loop_a * slowdown));
        settle_cb = 1.0 - $exp(-STEP_S / (TAU_NULL_B_S * A2_GAIN * ALPHA1 * STAGE_GAIN * STAGE_FEEDBACK * slowdown));
        error_a2  = VIN_V - STAGE_FEEDBACK * out_v + VOS2_V + CM2_V_PER_V * common - ALPHA2 * n2_v;

        // HELD NODES
        // Each opening leaves its switch's charge on the node that it held, and each closing after
        // a gap what A2's drift in the gap put on AOUT. At release, A2 comes off the rail where it
        // sat in reset with AP floating, and the first closing of SA2 takes the step from there.
        n1_next = n1_v;
        n2_next = n2_v;
        if (reset) begin
            n1_next = 0.0;
            n2_next = 0.0;
        end else if (phase_a) begin
            if (phase_b_was) begin
                n1_next = n1_v + STEP_CB_V;
                n2_next = n2_v + GAP_CA_V;
            end else if (!phase_a_was) begin
                n2_next = n2_v + RELEASE_CA_V;
            end
            n2_next = n2_next + (null_a - n2_next) * settle_ca;
        end else begin
            if (phase_a_was) begin
                n2_next = n2_v + STEP_CA_V;
                n1_next = n1_v + GAP_CB_V;
            end
            n1_next = n1_next + (A2_GAIN * error_a2 - n1_next) * settle_cb;
        end

        // GAIN-OF-10 STAGE
        // OUT itself settles with the stage's pole, so a step of VREF first shows in full at OUT
        // less VREF.
        settle_stage = 1.0 - $exp(-STEP_S / (TAU_STAGE_S * slowdown));
        out_next = out_v + (bias * STAGE_GAIN * (VIN_V + VOS1_V + ALPHA1 * n1_v
                   + (CM1_V_PER_V + FOLLOW_ERROR) * common) - out_v) * settle_stage - (common_next - common);
    end

    always_ff @(posedge step) begin
        steps       <= steps + 1;
        awake_s     <= awake_next;
        out_v       <= out_next;
        n1_v        <= n1_next;
        n2_v        <= n2_next;
        phase_a_was <= phase_a;
        phase_b_was <= phase_b;
        code        <= microvolts(VREF_V + common_next + out_next);
    end

    function automatic logic [23:0] microvolts(input real volts);
        real scaled;
        scaled = volts * 1e6 + 0.5;
        if (scaled < 0.0)
            scaled = 0.0;
        if (scaled > CODE_MAX)
            scaled = CODE_MAX;
        return 24'($rtoi(scaled));
    endfunction

endmodule
