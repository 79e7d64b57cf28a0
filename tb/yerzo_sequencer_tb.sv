// Self-checking testbench of the wake-up sequencer driving the real-number model of the macro.
`timescale 1ns / 1ps

module yerzo_sequencer_tb;

    // READY AGAINST SETTLING
    // The product runs WAKE = 7 in the fast range and WAKE = 5 in the low-power range. From those
    // counts upwards a READY that rises before the output has settled is a failure. Smaller counts
    // are still held to their exact period count, but their READY may come before settling, so for
    // them settling against READY is printed as information and counts no failure.
    localparam int PRODUCT_WAKE_FAST = 7;
    localparam int PRODUCT_WAKE_LOW_POWER = 5;

    localparam realtime PERIOD_FAST = 2000.0;
    localparam realtime PERIOD_LOW_POWER = 10000.0;
    localparam realtime STEP = 10.0;              // model time step
    localparam real VIN_V = 0.020;
    localparam real VREF_V = 1.0;

    // Raw offsets of three sigma on both amplifiers, so the null loops have a real error to remove
    // after release and settling is not over before READY can count. The model's own defaults are zero.
    localparam real VOS1_V = 3e-3;
    localparam real VOS2_V = -3e-3;

    localparam real BAND = 1e-3;                  // of the final OUT less VREF, 0.2 mV at this input
    localparam int FINAL_PERIODS = 3;
    localparam int RECORD_PERIODS = 24;           // whole periods after PD falls; WAKE = 15 needs 17
    localparam int POWER_DOWN_PERIODS = 3;
    localparam int PRINTED_FAILURES = 100;

    localparam int AFTER_RISE = 0;
    localparam int AFTER_FALL = 1;
    localparam int BEFORE_RISE = 2;

    logic       CLK = 1'b0;
    logic       PD = 1'b0;
    logic       RANGE = 1'b1;
    logic [3:0] WAKE = 4'd7;
    logic       PH, PHR, PD_Q, RANGE_Q, READY;
    logic       step = 1'b0;
    logic [23:0] code;

    yerzo_sequencer sequencer (
        .CLK, .PD, .RANGE, .WAKE, .PH, .PHR, .PD_Q, .RANGE_Q, .READY
    );

    yerzo_model #(
        .STEP_S(STEP * 1e-9), .VIN_V(VIN_V), .VREF_V(VREF_V), .VOS1_V(VOS1_V), .VOS2_V(VOS2_V)
    ) model (
        .pins({step, RANGE_Q, PD_Q, PHR, PH}),
        .code
    );

    int failures = 0;
    bit armed = 1'b0;
    string scenario = "power-up";                 // named in the monitors' failures

    function automatic void fail(string what);
        failures++;
        if (failures <= PRINTED_FAILURES)
            $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
    endfunction

    function automatic realtime range_period(bit fast);
        return fast ? PERIOD_FAST : PERIOD_LOW_POWER;
    endfunction

    function automatic string range_name(bit fast);
        return fast ? "fast" : "low-power";
    endfunction

    // CLOCK
    // A cleared clock_running stops CLK low at the end of the period under way.
    realtime period = PERIOD_FAST;
    real duty = 0.5;
    bit clock_running = 1'b1;

    always begin
        wait (clock_running);
        CLK = 1'b1;
        #(period * duty);
        CLK = 1'b0;
        #(period * (1.0 - duty));
    end

    // MODEL STEP AND OUTPUT RECORD
    // The step rises 5 ns off the 10 ns grid of every other event, and OUT is sampled a quarter
    // step later, so no sample shares a time step with a sequencer output changing.
    bit recording = 1'b0;
    real signal_sum;
    int signal_count;
    real means[$];
    realtime period_ends[$];

    initial begin
        #(STEP / 2);
        forever begin
            step = 1'b1;
            #(STEP / 4);
            if (recording) begin
                signal_sum += real'(code) * 1e-6 - VREF_V;
                signal_count++;
            end
            #(STEP / 4);
            step = 1'b0;
            #(STEP / 2);
        end
    end

    // EVENT MONITORS
    int unsigned clk_rises = 0;
    realtime last_rise = -1.0;
    int phr_falls, phr_rises, ready_rises, ready_falls, range_q_moves;
    int unsigned release_rise, ready_rise, range_q_rise;
    realtime t_release, t_ready, t_ready_fall, t_range_q;
    realtime t_phr_edge = -1.0;
    realtime t_pd_q_edge = -1.0;
    bit release_on_edge, ready_on_edge, range_q_on_edge;

    always @(posedge CLK) begin
        clk_rises++;
        last_rise = $realtime;
        if (recording) begin
            if (signal_count == 0) fail("a clock period of the record holds no model sample");
            means.push_back(signal_count > 0 ? signal_sum / signal_count : 0.0);
            period_ends.push_back($realtime);
            signal_sum = 0.0;
            signal_count = 0;
        end
    end

    // Every monitor waits on edges: Verilator takes a bare always @(signal) for combinational logic.
    always @(posedge PHR or negedge PHR) t_phr_edge = $realtime;
    always @(posedge PD_Q or negedge PD_Q) t_pd_q_edge = $realtime;

    always @(negedge PHR) begin
        phr_falls++;
        release_rise = clk_rises;
        release_on_edge = ($realtime == last_rise);
        t_release = $realtime;
    end

    always @(posedge PHR) phr_rises++;

    always @(posedge READY) begin
        ready_rises++;
        ready_rise = clk_rises;
        ready_on_edge = ($realtime == last_rise);
        t_ready = $realtime;
        if (armed && PD) fail({"READY rose while PD was high, ", scenario});
    end

    always @(negedge READY) begin
        ready_falls++;
        t_ready_fall = $realtime;
    end

    // RANGE_Q is judged 1 ps after it moves, once the time step has finished, so a zero-width
    // glitch between two registers updating on one edge is not counted.
    always @(posedge RANGE_Q or negedge RANGE_Q) begin
        range_q_moves++;
        range_q_rise = clk_rises;
        range_q_on_edge = ($realtime == last_rise);
        t_range_q = $realtime;
        #0.001;
        if (armed && RANGE_Q !== RANGE)
            fail($sformatf("RANGE_Q moved to %b while RANGE was %b, %s", RANGE_Q, RANGE, scenario));
    end

    // PH STILL WHILE PHR IS HIGH
    // A PH edge in the same time step as a PHR edge is PHR gating or releasing the clock, which is
    // allowed. Any other PH edge while PHR is high is a failure.
    always @(posedge PH or negedge PH) begin
        automatic realtime t_edge = $realtime;
        #0.001;
        if (armed && PHR && t_phr_edge < t_edge)
            fail({"PH moved while PHR was high, ", scenario});
    end

    task automatic clear_events();
        phr_falls = 0;
        phr_rises = 0;
        ready_rises = 0;
        ready_falls = 0;
        range_q_moves = 0;
    endtask

    // POWER-DOWN
    // PD forces PHR and PD_Q high and READY low in the time step in which it rises.
    task automatic power_down(string where);
        automatic bit phr_was_low = !PHR;
        automatic bit ready_was_high = READY;
        automatic realtime t_pd = $realtime;
        PD = 1'b1;
        #0.001;
        if (PD_Q !== 1'b1 || t_pd_q_edge != t_pd)
            fail({"PD_Q did not follow PD at once, ", where});
        if (PHR !== 1'b1 || (phr_was_low && t_phr_edge != t_pd))
            fail({"PHR did not rise at once with PD, ", where});
        if (READY !== 1'b0 || (ready_was_high && t_ready_fall != t_pd))
            fail({"READY did not fall at once with PD, ", where});
    endtask

    task automatic enter_range(bit fast, int wake);
        RANGE = fast;
        WAKE = 4'(wake);
        period = range_period(fast);
        duty = 0.5;
        repeat (POWER_DOWN_PERIODS) @(posedge CLK);
    endtask

    task automatic release_pd(int phase);
        case (phase)
            AFTER_RISE:  begin @(posedge CLK); #10; end
            AFTER_FALL:  begin @(negedge CLK); #10; end
            BEFORE_RISE: begin @(negedge CLK); #(period * (1.0 - duty) - 10.0); end
        endcase
        clear_events();
        PD = 1'b0;
    endtask

    // RELEASE AND COUNT
    // PHR falls on the second rising CLK edge after PD falls, and READY rises WAKE rising edges after
    // that, each exactly once and in the time step of its edge.
    task automatic check_release(int unsigned rises_at_fall, string where);
        if (phr_falls != 1 || phr_rises != 0)
            fail($sformatf("PHR fell %0d and rose %0d times after PD fell, %s", phr_falls, phr_rises, where));
        else if (!release_on_edge || release_rise != rises_at_fall + 2)
            fail($sformatf("PHR released on rising edge %0d after PD fell, not 2, %s",
                           release_rise - rises_at_fall, where));
    endtask

    task automatic check_count(int unsigned start_rise, int wake, int falls, string start, string where);
        if (ready_rises != 1 || ready_falls != falls)
            fail($sformatf("READY rose %0d and fell %0d times after %s, %s", ready_rises, ready_falls, start, where));
        else if (!ready_on_edge || ready_rise != start_rise + wake)
            fail($sformatf("READY rose %0d periods after %s, not %0d, %s", ready_rise - start_rise, start, wake, where));
    endtask

    // SETTLING
    // OUT less VREF is averaged over each clock period from PD falling, the first period ending on
    // the first rising edge. The final level is the mean of the last FINAL_PERIODS periods, and the
    // output has settled at the end of the last period whose mean lies more than BAND of the final
    // level from it. A record with no such period, or with one among the final periods, fails.
    function automatic int last_outside(real level[$], output real final_level);
        final_level = 0.0;
        for (int k = level.size() - FINAL_PERIODS; k < level.size(); k++)
            final_level += level[k] / FINAL_PERIODS;
        for (int k = level.size() - 1; k >= 0; k--)
            if ((level[k] > final_level ? level[k] - final_level : final_level - level[k])
                    > BAND * (final_level > 0.0 ? final_level : -final_level))
                return k;
        return -1;
    endfunction

    task automatic wake_run(bit fast, int wake, int phase, bit stop_clock, bit range_before, string label);
        automatic string where = $sformatf("%s range, WAKE %0d, %s", range_name(fast), wake, label);
        automatic int unsigned rises_at_fall;
        automatic realtime t_pd_fall, t_settled;
        automatic real final_level;
        automatic int last;
        automatic bit judged = wake >= (fast ? PRODUCT_WAKE_FAST : PRODUCT_WAKE_LOW_POWER);

        scenario = where;
        if (stop_clock) begin
            enter_range(range_before, wake);
            clock_running = 1'b0;
            @(negedge CLK);
            #(period * (1.0 - duty) + 10.0);
            RANGE = fast;
            period = range_period(fast);
            #1000;
            clear_events();
            PD = 1'b0;
        end else begin
            enter_range(fast, wake);
            release_pd(phase);
        end
        rises_at_fall = clk_rises;
        t_pd_fall = $realtime;
        means.delete();
        period_ends.delete();
        signal_sum = 0.0;
        signal_count = 0;
        recording = 1'b1;
        if (stop_clock) begin
            #1000;
            clock_running = 1'b1;
        end

        wait (clk_rises == rises_at_fall + RECORD_PERIODS + 1);
        recording = 1'b0;
        #0.001;
        check_release(rises_at_fall, where);
        check_count(release_rise, wake, 0, "PHR release", where);

        // an unmeasured settling fails only where it is judged
        last = last_outside(means, final_level);
        if (last < 0 || last >= means.size() - FINAL_PERIODS) begin
            automatic string why = last < 0 ? "no period mean outside the band, so the record shows no wake-up"
                                            : "output still outside the band in the final periods";
            if (judged) fail({why, ", ", where});
            else $display("information: %s, %s", why, where);
            return;
        end
        t_settled = period_ends[last];
        if (judged && ready_rises > 0 && t_ready < t_settled)
            fail($sformatf("READY %0.2f us before the output settled, %s", (t_settled - t_ready) / 1000.0, where));
        $display("%-10s %-22s %4d %9.2f %9.2f %9.2f %9.2f %8.2f  %s", range_name(fast), label, wake,
                 (t_release - t_pd_fall) / 1000.0, (t_settled - t_pd_fall) / 1000.0,
                 (t_ready - t_pd_fall) / 1000.0, (t_ready - t_settled) / 1000.0, final_level * 1e3,
                 judged ? "checked" : "information");
    endtask

    // RANGE CHANGE
    // RANGE passes two synchroniser stages and then the counter's register, so RANGE_Q takes it on
    // the third rising edge, and READY falls on that edge and is counted again from it.
    task automatic range_change(bit fast, int wake);
        automatic string where = $sformatf("WAKE %0d, RANGE changed to %s", wake, range_name(fast));
        automatic int unsigned rises_at_change;
        scenario = where;
        if (!READY) fail({"READY low before the RANGE change, ", where});
        @(posedge CLK);
        #(period / 4);
        clear_events();
        rises_at_change = clk_rises;
        RANGE = fast;
        period = range_period(fast);
        wait (clk_rises == rises_at_change + 3 + wake + 2);
        #0.001;
        if (range_q_moves != 1 || !range_q_on_edge || range_q_rise != rises_at_change + 3)
            fail($sformatf("RANGE_Q moved %0d times, last on rising edge %0d after the change, not once on 3, %s",
                           range_q_moves, range_q_rise - rises_at_change, where));
        if (ready_falls != 1 || t_ready_fall != t_range_q)
            fail({"READY did not fall on the edge that moved RANGE_Q, ", where});
        check_count(range_q_rise, wake, 1, "RANGE_Q moved", where);
    endtask

    // POWER-DOWN DURING THE COUNT
    // A short PD pulse lands in the last period before READY, clear of any CLK edge. READY must stay
    // low, and the next wake-up counts WAKE periods afresh from its own release.
    task automatic pd_mid_count(bit fast, int wake);
        automatic string where = $sformatf("%s range, WAKE %0d, PD pulse during the count", range_name(fast), wake);
        automatic int unsigned rises_at_fall;
        scenario = where;
        enter_range(fast, wake);
        duty = (wake % 2 == 0) ? 0.6 : 0.4;
        release_pd(AFTER_RISE);
        rises_at_fall = clk_rises;
        wait (clk_rises == rises_at_fall + 2 + wake - 1);
        #((wake % 2 == 0) ? period / 4 : 5 * period / 8);
        if (ready_rises != 0) fail({"READY rose before the PD pulse, ", where});
        check_release(rises_at_fall, where);
        power_down(where);
        #(period / 8);
        clear_events();
        PD = 1'b0;
        rises_at_fall = clk_rises;
        wait (clk_rises == rises_at_fall + 2 + wake + 2);
        #0.001;
        check_release(rises_at_fall, where);
        check_count(release_rise, wake, 0, "PHR release", where);
        duty = 0.5;
    endtask

    // SEQUENCE
    initial begin
        automatic string phase_name[3] = '{"PD 10 ns after rise", "PD 10 ns after fall", "PD 10 ns before rise"};
        automatic realtime pd_offset[3];

        PD = 1'b1;
        repeat (POWER_DOWN_PERIODS) @(posedge CLK);
        armed = 1'b1;

        $display("%-10s %-22s %4s %9s %9s %9s %9s %8s  %s", "range", "case", "WAKE", "release", "settled",
                 "READY", "margin", "OUT-VREF", "READY against settling");
        $display("%-10s %-22s %4s %9s %9s %9s %9s %8s", "", "", "", "us", "us", "us", "us", "mV");

        // wake-up at three PD phases, then PD raised at three phases of a high READY
        for (int range_index = 0; range_index < 2; range_index++) begin
            automatic bit fast = (range_index == 0);
            for (int wake = 1; wake <= 15; wake++) begin
                for (int phase = 0; phase < 3; phase++) begin
                    wake_run(fast, wake, phase, 1'b0, fast, phase_name[phase]);
                    pd_offset = '{10.0, period / 4, 3 * period / 4};
                    #(pd_offset[phase]);
                    power_down($sformatf("READY high, %s range, WAKE %0d", range_name(fast), wake));
                end
            end
        end

        // RANGE changes both ways on a settled output
        for (int wake = 1; wake <= 15; wake++) begin
            for (int range_index = 0; range_index < 2; range_index++) begin
                automatic bit fast = (range_index == 0);
                scenario = $sformatf("%s range, WAKE %0d, wake-up before the RANGE changes", range_name(fast), wake);
                enter_range(fast, wake);
                duty = (wake % 2 == 0) ? 0.6 : 0.4;
                release_pd(AFTER_RISE);
                repeat (2 + wake + 2) @(posedge CLK);
                range_change(!fast, wake);
                range_change(fast, wake);
                #(period / 4);
                power_down($sformatf("after RANGE changes, WAKE %0d", wake));
                duty = 0.5;
            end
        end

        // PD pulse during the count
        for (int range_index = 0; range_index < 2; range_index++)
            for (int wake = 1; wake <= 15; wake++) begin
                pd_mid_count(range_index == 0, wake);
                #(period / 4);
                power_down("after the PD pulse");
            end

        // clock stopped in power-down, RANGE kept or changed while it is stopped
        wake_run(1'b1, PRODUCT_WAKE_FAST, AFTER_RISE, 1'b1, 1'b1, "clock stopped in PD");
        #(period / 4);
        power_down("clock stopped in PD");
        wake_run(1'b0, PRODUCT_WAKE_LOW_POWER, AFTER_RISE, 1'b1, 1'b0, "clock stopped in PD");
        #(period / 4);
        power_down("clock stopped in PD");
        wake_run(1'b0, PRODUCT_WAKE_LOW_POWER, AFTER_RISE, 1'b1, 1'b1, "stopped, RANGE changed");
        #(period / 4);
        power_down("clock stopped in PD");
        wake_run(1'b1, PRODUCT_WAKE_FAST, AFTER_RISE, 1'b1, 1'b0, "stopped, RANGE changed");
        #(period / 4);
        power_down("clock stopped in PD");

        if (failures > PRINTED_FAILURES)
            $display("%0d further failures not printed", failures - PRINTED_FAILURES);
        $display("bench_failures = %0d", failures);
        $finish;
    end

endmodule
