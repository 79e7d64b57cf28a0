// One record of the real-number model: the mean of OUT less VREF over each block of steps, after settling.
`timescale 1ns / 1ps

module yerzo_model_recorder #(
    parameter string FILE_NAME    = "record.txt",
    parameter string RANGE_NAME   = "fast",
    parameter real   FREQUENCY_HZ = 0.0,       // of the common-mode sine, or 0 for the ripple
    parameter real   AMPLITUDE_V  = 0.0,
    parameter real   CM1_V_PER_V  = 0.0,       // as given to the model, for the header
    parameter real   CM2_V_PER_V  = 0.0,
    parameter real   CLOCK_S      = 2e-6,
    parameter real   STEP_S       = 10e-9
) (
    input  logic step,
    input  real  value,
    input  logic ready,
    output logic done
);

    localparam int  SETTLE_PERIODS = 200;      // the null loops settle in about six
    localparam int  RIPPLE_PERIODS = 256;
    localparam real MIN_RECORD_S   = 1e-3;
    localparam real BLOCK_PHASE    = 1.0 / 64; // of the sine's period, for a droop of 0.04%

    longint unsigned period, start, block, samples, written, steps;
    int              periods, file;
    real             sum, length_s;

    initial begin
        done    = 1'b0;
        steps   = 0;
        written = 0;
        sum     = 0.0;

        // RECORD PLAN
        // A block divides the clock period, so the ripple folds onto multiples of the clock
        // frequency and never onto the sine.
        period = longint'($rtoi(CLOCK_S / STEP_S + 0.5));
        start  = SETTLE_PERIODS * period;
        block  = 1;
        if (FREQUENCY_HZ > 0.0) begin
            for (longint unsigned size = 1; size <= period; size++)
                if (period % size == 0 && real'(size) * STEP_S * FREQUENCY_HZ <= BLOCK_PHASE)
                    block = size;
            length_s = MIN_RECORD_S > 1.0 / FREQUENCY_HZ ? MIN_RECORD_S : 1.0 / FREQUENCY_HZ;
            periods  = $rtoi($ceil(length_s * FREQUENCY_HZ - 1e-9));
            samples  = longint'($rtoi($ceil(real'(periods) / (FREQUENCY_HZ * real'(block) * STEP_S)))) + 1;
        end else begin
            periods = RIPPLE_PERIODS;
            samples = RIPPLE_PERIODS * period;
        end
        file = $fopen(FILE_NAME, "w");
        if (file == 0)
            $fatal(1, "cannot open %s", FILE_NAME);
    end

    // SAMPLES
    // The model takes each step on the rising edge, so its state is read on the falling one.
    always @(negedge step) begin
        if (!done) begin
            steps <= steps + 1;
            if (steps + 1 == start)
                $fwrite(file, "# range=%s frequency_hz=%.9g amplitude_v=%.9g cm1_v_per_v=%.9g cm2_v_per_v=%.9g clock_hz=%.9g interval_s=%.9g periods=%0d ready=%0d\n",
                        RANGE_NAME, FREQUENCY_HZ, AMPLITUDE_V, CM1_V_PER_V, CM2_V_PER_V, 1.0 / CLOCK_S,
                        real'(block) * STEP_S, periods, ready);
            if (steps + 1 > start) begin
                if ((steps + 1 - start) % block == 0) begin
                    $fwrite(file, "%.12e\n", (sum + value) / real'(block));
                    sum     <= 0.0;
                    written <= written + 1;
                    if (written + 1 == samples) begin
                        $fwrite(file, "# samples=%0d\n", written + 1);
                        $fclose(file);
                        done <= 1'b1;
                    end
                end else begin
                    sum <= sum + value;
                end
            end
        end
    end

endmodule
