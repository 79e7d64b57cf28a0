// Testbench of yerzo_model: power-down, reset and twenty clock periods of 200 steps, printing OUT.
`timescale 1ns / 1ps

module model_tb;

    logic [4:0]  pins;              // {step, range_q, pd_q, phr, ph}
    logic [23:0] code;

    yerzo_model #(
        .VIN_V(0.020), .VREF_V(1.0), .ALPHA1(0.1), .VOS1_V(-1.5e-3), .STAGE_GAIN(9.98),
        .STAGE_FEEDBACK(0.1), .TAU_STAGE_S(1e-9), .A2_GAIN(30000.0), .ALPHA2(0.3), .VOS2_V(-1.2e-3),
        .TAU_NULL_A_S(0.25e-6), .TAU_NULL_B_S(0.8e-6), .STEP_CA_V(0.0), .STEP_CB_V(0.0), .GAP_CA_V(0.0),
        .GAP_CB_V(0.0), .RELEASE_CA_V(0.0), .BIAS_DELAY_S(20e-9), .BIAS_TAU_S(40e-9)
    ) model (
        .pins(pins),
        .code(code)
    );

    task automatic steps(input int count);
        repeat (count) begin
            #5 pins[4] = 1'b1;
            #5 pins[4] = 1'b0;
        end
    endtask

    initial begin
        pins = 5'b01110;
        steps(100);
        $display("pd %0d", code);
        pins[2] = 1'b0;
        steps(400);
        $display("reset %0d", code);
        pins[1] = 1'b0;
        for (int period = 0; period < 20; period++) begin
            pins[0] = 1'b1;
            steps(100);
            $display("a %0d", code);
            pins[0] = 1'b0;
            steps(100);
            $display("b %0d", code);
        end
        $finish;
    end

endmodule
