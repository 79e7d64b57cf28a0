// Wake-up sequencer: phases, null reset, power-down and READY for the Yerzo op-amp.
`timescale 1ns / 1ps

module yerzo_sequencer (
    input  logic       CLK,
    input  logic       PD,
    input  logic       RANGE,
    input  logic [3:0] WAKE,
    output logic       PH,
    output logic       PHR,
    output logic       PD_Q,
    output logic       RANGE_Q,
    output logic       READY
);

    logic       release_meta;
    logic       range_meta;
    logic       range_sync;
    logic       counted_range;
    logic [3:0] periods;

    // RESET RELEASE
    // PD sets both stages at once; PHR falls on the second rising CLK edge after PD falls.
    always_ff @(posedge CLK or posedge PD) begin
        if (PD) begin
            release_meta <= 1'b1;
            PHR          <= 1'b1;
        end else begin
            release_meta <= 1'b0;
            PHR          <= release_meta;
        end
    end

    // PHASES
    // PHR changes just after CLK rises, so the AND cannot glitch while CLK is high.
    assign PH = CLK & ~PHR;

    assign PD_Q = PD;

    // RANGE SYNCHRONISER
    // Left running in power-down, so it already holds RANGE when PD falls.
    always_ff @(posedge CLK) begin
        range_meta <= RANGE;
        range_sync <= range_meta;
    end

    // While the null is held in reset the pin sets the range directly, so the bias wakes in the
    // range asked for even when the synchroniser saw no clock edge in power-down. After release
    // the range follows counted_range, which changes on the same edge that clears READY.
    assign RANGE_Q = PHR ? RANGE : counted_range;

    // READY COUNTER
    // While PHR is high the range is taken from the synchroniser's first stage, so counted_range
    // is its second stage. On the release edge range_sync still holds what it saw before PD,
    // which is stale when the clock stopped in power-down and RANGE moved meanwhile.
    always_ff @(posedge CLK or posedge PD) begin
        if (PD) begin
            periods       <= 4'd0;
            READY         <= 1'b0;
            counted_range <= 1'b0;
        end else if (PHR) begin
            periods       <= 4'd0;
            READY         <= 1'b0;
            counted_range <= range_meta;
        end else if (range_sync != counted_range) begin
            periods       <= 4'd0;
            READY         <= 1'b0;
            counted_range <= range_sync;
        end else if (!READY) begin
            periods <= periods + 4'd1;
            READY   <= ({1'b0, periods} + 5'd1 >= {1'b0, WAKE});
        end
    end

endmodule
