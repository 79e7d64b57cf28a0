// Long records of the real-number model: a common-mode sine at fifteen frequencies and the steady-state ripple, in both ranges.
`timescale 1ns / 1ps

// The model's parameters are the testbench's own, so that the model bench's parameters.txt sets
// them with -G. Each record is written to its own file in the working directory.
module yerzo_model_records_tb #(
    parameter real STEP_S         = 10e-9,
    parameter real VIN_V          = 0.0,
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
    parameter real CM1_V_PER_V    = 0.0,
    parameter real CM2_V_PER_V    = 0.0,
    parameter real CM_AMPLITUDE_V = 0.5,       // VREF swings over the input range of 0.5 to 1.5 V
    parameter int  FIRST          = 0,         // first and last of the frequencies below
    parameter int  LAST           = 14,
    parameter bit  WITH_RIPPLE    = 1'b1
);

    localparam int  FREQUENCIES = 15;
    localparam real FREQUENCY_HZ [FREQUENCIES] = '{
        10.0, 23.0, 52.0, 120.0, 270.0, 610.0, 1.4e3, 3.2e3, 7.2e3, 16e3, 37e3, 85e3, 190e3, 440e3, 1e6
    };

    // RANGES
    // Index 0 is the fast range, 1 the low-power range.
    localparam int       RANGES = 2;
    localparam string    RANGE_NAME [RANGES] = '{"fast", "lp"};
    localparam real      CLOCK_S [RANGES] = '{2e-6, 10e-6};
    localparam bit [3:0] WAKE [RANGES] = '{4'd7, 4'd5};
    localparam bit       RANGE_PIN [RANGES] = '{1'b1, 1'b0};
    localparam longint   PERIOD_STEPS [RANGES] = '{longint'($rtoi(CLOCK_S[0] / STEP_S + 0.5)),
                                                   longint'($rtoi(CLOCK_S[1] / STEP_S + 0.5))};

    localparam real PD_FALL_S = 2.01e-6;

    logic              step;
    logic              pd;
    logic [RANGES-1:0] clk;
    longint unsigned   steps;

    // STEP CLOCK
    // The logic pins change half a step after the model samples them, so no edge races the step.
    initial begin
        step = 1'b0;
        forever begin
            #(STEP_S * 0.5e9) step = 1'b1;
            #(STEP_S * 0.5e9) step = 1'b0;
        end
    end

    initial begin
        pd    = 1'b1;
        clk   = '1;
        steps = 0;
    end

    always @(negedge step) begin
        steps <= steps + 1;
        if (real'(steps + 1) * STEP_S >= PD_FALL_S)
            pd <= 1'b0;
        for (int r = 0; r < RANGES; r++)
            clk[r] <= ((steps + 1) % PERIOD_STEPS[r]) < PERIOD_STEPS[r] / 2;
    end

    // MODELS AND RECORDS
    // Each range holds the common-mode records with the measured terms, then the same with both
    // terms at zero, which leaves the stage's following of VREF, and last the ripple with no
    // common mode. Every model is evaluated at every step, even once its record is done, so the
    // frequencies are split between builds (FIRST to LAST) to keep the short records out of the
    // long run.
    if (FIRST < 0 || LAST >= FREQUENCIES || LAST < FIRST) begin : outside
        $fatal(1, "FIRST and LAST must pick from the %0d frequencies", FREQUENCIES);
    end

    localparam int COUNT   = LAST - FIRST + 1;
    localparam int RECORDS = 2 * COUNT + (WITH_RIPPLE ? 1 : 0);

    logic [RANGES-1:0][RECORDS-1:0] done;

    for (genvar r = 0; r < RANGES; r++) begin : in_range
        for (genvar k = 0; k < RECORDS; k++) begin : record
            localparam bit    RIPPLE    = k == 2 * COUNT;
            localparam bit    MEASURED  = k < COUNT;
            localparam int    INDEX     = FIRST + k % COUNT;
            localparam real   AMPLITUDE = RIPPLE ? 0.0 : CM_AMPLITUDE_V;
            localparam real   FREQUENCY = RIPPLE ? 0.0 : FREQUENCY_HZ[INDEX];
            localparam real   CM1       = MEASURED ? CM1_V_PER_V : 0.0;
            localparam real   CM2       = MEASURED ? CM2_V_PER_V : 0.0;
            localparam string NAME      = RIPPLE ? $sformatf("ripple_%s.txt", RANGE_NAME[r])
                                        : MEASURED ? $sformatf("cmrr_%s_%02d.txt", RANGE_NAME[r], INDEX)
                                        : $sformatf("follow_%s_%02d.txt", RANGE_NAME[r], INDEX);

            logic        ready;
            logic [23:0] code;           // left to the model bench's d_cosim deck

            yerzo_cosim #(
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
                .CM1_V_PER_V    (CM1),
                .CM2_V_PER_V    (CM2),
                .CM_AMPLITUDE_V (AMPLITUDE),
                .CM_FREQUENCY_HZ(RIPPLE ? 1e3 : FREQUENCY)
            ) cosim (
                .pins({step & ~done[r][k], WAKE[r], RANGE_PIN[r], pd, clk[r]}),
                .outs({ready, code})
            );
            wire unused_code = ^code;

            // OUT less VREF is read inside the model, since the code rounds it to 1 uV.
            yerzo_model_recorder #(
                .FILE_NAME   (NAME),
                .RANGE_NAME  (RANGE_NAME[r]),
                .FREQUENCY_HZ(FREQUENCY),
                .AMPLITUDE_V (AMPLITUDE),
                .CM1_V_PER_V (CM1),
                .CM2_V_PER_V (CM2),
                .CLOCK_S     (CLOCK_S[r]),
                .STEP_S      (STEP_S)
            ) recorder (
                .step (step),
                .value(cosim.model.out_v),
                .ready(ready),
                .done (done[r][k])
            );
        end
    end

    initial begin
        wait (&done);
        $finish;
    end

endmodule

