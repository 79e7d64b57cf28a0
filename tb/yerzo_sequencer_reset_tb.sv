// Reset test: no sequencer output unknown or floating once PD has been asserted from power-up.
`timescale 1ns / 1ps

module yerzo_sequencer_reset_tb;

    localparam realtime PERIOD = 2000.0;
    localparam int CASES = 2;
    localparam int OUTPUTS = 5;

    // Both sequencers start from power-up with every input and register unknown. The first gets
    // CLK from the moment PD is asserted. The second sees CLK held low through power-down and
    // started only after PD falls, as a system that stops its clock in power-down does.
    logic             PD, RANGE;
    logic [3:0]       WAKE;
    logic [CASES-1:0] CLK;
    logic [OUTPUTS-1:0] outputs [CASES];
    string case_name [CASES] = '{"clock running in PD", "clock stopped in PD"};
    string output_name [OUTPUTS] = '{"PH", "PHR", "PD_Q", "RANGE_Q", "READY"};

    for (genvar k = 0; k < CASES; k++) begin : dut
        yerzo_sequencer sequencer (
            .CLK(CLK[k]), .PD, .RANGE, .WAKE,
            .PH(outputs[k][0]), .PHR(outputs[k][1]), .PD_Q(outputs[k][2]),
            .RANGE_Q(outputs[k][3]), .READY(outputs[k][4])
        );
    end

    bit clock_enabled [CASES];

    for (genvar k = 0; k < CASES; k++) begin : clock
        always begin
            wait (clock_enabled[k]);
            CLK[k] = 1'b1;
            #(PERIOD / 2);
            CLK[k] = 1'b0;
            #(PERIOD / 2);
        end
    end

    // UNKNOWN OUTPUTS
    // Outputs are sampled every 10 ns, 5 ns off the grid of every input change, and 1 ps after PD
    // rises. Each output of each case counts once, however long it stays unknown.
    bit checking = 1'b0;
    bit unknown_seen [CASES][OUTPUTS];
    int reset_unknowns = 0;

    task automatic sample();
        logic [OUTPUTS-1:0] word;
        for (int k = 0; k < CASES; k++) begin
            word = outputs[k];
            for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
                if (word[bit_index] !== 1'b0 && word[bit_index] !== 1'b1 && !unknown_seen[k][bit_index]) begin
                    unknown_seen[k][bit_index] = 1'b1;
                    reset_unknowns++;
                    $display("unknown at %0.3f us: %s is %b, %s", $realtime / 1000.0,
                             output_name[bit_index], word[bit_index], case_name[k]);
                end
        end
    endtask

    initial begin
        #5;
        forever begin
            if (checking) sample();
            #10;
        end
    end

    task automatic wait_rises(int rises);
        repeat (rises) @(posedge CLK[0]);
    endtask

    // SEQUENCE
    initial begin
        #1000;
        PD = 1'b1;
        RANGE = 1'b1;
        WAKE = 4'd7;
        CLK[1] = 1'b0;
        clock_enabled[0] = 1'b1;
        #0.001;
        checking = 1'b1;
        sample();

        // wake-up, fast range
        wait_rises(4);
        #10;
        PD = 1'b0;
        #500;
        clock_enabled[1] = 1'b1;
        wait_rises(12);

        // RANGE change and back
        #(PERIOD / 4);
        RANGE = 1'b0;
        wait_rises(12);
        #(PERIOD / 4);
        RANGE = 1'b1;
        wait_rises(12);

        // PD pulse during the count, then a full wake-up
        #(PERIOD / 4);
        PD = 1'b1;
        #0.001;
        sample();
        #(PERIOD / 2);
        PD = 1'b0;
        wait_rises(5);
        #(PERIOD / 4);
        PD = 1'b1;
        #0.001;
        sample();
        wait_rises(3);
        #10;
        PD = 1'b0;
        wait_rises(12);

        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
