// Top for ngspice's d_cosim: the sequencer and the real-number model of the analog macro.
`timescale 1ns / 1ps

// The pins are packed into one input and one output vector, because vlnggen reorders ports. The
// parameters are the model's, with its defaults, so that a bench can set them with -G.
module yerzo_cosim #(
    parameter real STEP_S         = 10e-9,
    parameter real VIN_V          = 0.020,
    parameter real VREF_V         = 1.0,
    parameter real ALPHA1         = 0.1007,
    parameter real VOS1_V         = -1.737e-3,
    parameter real STAGE_GAIN     = 9.975,
    parameter real STAGE_FEEDBACK = 0.1000,
    parameter real TAU_STAGE_S    = 0.200e-6,
    parameter real A2_GAIN        = 28280.0,
    parameter real ALPHA2         = 0.2964,
    parameter real VOS2_V         = -1.322e-3,
    parameter real TAU_NULL_A_S   = 0.2745e-6,
    parameter real TAU_NULL_B_S   = 0.806e-6,
    parameter real STEP_CA_V      = -85e-6,
    parameter real STEP_CB_V      = -112e-6,
    parameter real GAP_CA_V       = 306e-6,
    parameter real GAP_CB_V       = -12e-6,
    parameter real RELEASE_CA_V   = 67e-3,
    parameter real BIAS_DELAY_S   = 17e-9,
    parameter real BIAS_TAU_S     = 29e-9,
    parameter real LP_SLOWDOWN    = 4.0,
    parameter real CM1_V_PER_V     = 0.0,
    parameter real CM2_V_PER_V     = 0.0,
    parameter real CM_AMPLITUDE_V  = 0.0,
    parameter real CM_FREQUENCY_HZ = 1e3
) (
    input  logic [7:0]  pins,        // {step, wake[3:0], range, pd, clk}
    output logic [24:0] outs         // {ready, code[23:0]}
);

    logic ph, phr, pd_q, range_q, ready;
    logic [23:0] code;

    yerzo_sequencer sequencer (
        .CLK(pins[0]),
        .PD(pins[1]),
        .RANGE(pins[2]),
        .WAKE(pins[6:3]),
        .PH(ph),
        .PHR(phr),
        .PD_Q(pd_q),
        .RANGE_Q(range_q),
        .READY(ready)
    );

    yerzo_model #(
        .STEP_S        (STEP_S),
        .VIN_V         (VIN_V),
        .VREF_V        (VREF_V),
        .ALPHA1        (ALPHA1),
        .VOS1_V        (VOS1_V),
        .STAGE_GAIN    (STAGE_GAIN),
        .STAGE_FEEDBACK(STAGE_FEEDBACK),
        .TAU_STAGE_S   (TAU_STAGE_S),
        .A2_GAIN       (A2_GAIN),
        .ALPHA2        (ALPHA2),
        .VOS2_V        (VOS2_V),
        .TAU_NULL_A_S  (TAU_NULL_A_S),
        .TAU_NULL_B_S  (TAU_NULL_B_S),
        .STEP_CA_V     (STEP_CA_V),
        .STEP_CB_V     (STEP_CB_V),
        .GAP_CA_V      (GAP_CA_V),
        .GAP_CB_V      (GAP_CB_V),
        .RELEASE_CA_V  (RELEASE_CA_V),
        .BIAS_DELAY_S  (BIAS_DELAY_S),
        .BIAS_TAU_S    (BIAS_TAU_S),
        .LP_SLOWDOWN   (LP_SLOWDOWN),
        .CM1_V_PER_V    (CM1_V_PER_V),
        .CM2_V_PER_V    (CM2_V_PER_V),
        .CM_AMPLITUDE_V (CM_AMPLITUDE_V),
        .CM_FREQUENCY_HZ(CM_FREQUENCY_HZ)
    ) model (
        .pins({pins[7], range_q, pd_q, phr, ph}),
        .code(code)
    );

    assign outs = {ready, code};

endmodule
