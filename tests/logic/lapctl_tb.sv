// Lap controller self-checking testbench
`timescale 1ns / 1ps

module lapctl_tb;

    localparam real RefPeriod = 10.0;
    localparam real WindowMargin = 2.0;
    localparam real WidthTolerance = 0.05e-3;
    localparam real OpeningCheck = 0.35;

    logic       refclk;
    logic       en;
    logic       oe = 1'b0;
    logic [6:0] code = '0;
    logic       pulse;
    logic       frame;

    integer failures = 0;
    integer unknown_outputs = 0;
    integer checks = 0;

    // Lap controller inside the model's ring, mux and pulser
    dator_model dut (.*);

    wire       hold = dut.hold;
    wire       pfd_hold = dut.pfd_hold;
    wire [5:0] sel_hi = dut.sel_hi;
    wire [5:0] sel_lo = dut.sel_lo;
    wire       pol = dut.pol;
    wire       arm_open = dut.arm_open;
    wire       arm_close = dut.arm_close;
    wire       force_low = dut.force_low;

    // Reference, first rising edge at 2 ns
    dator_reference #(.Period(RefPeriod * 1000.0)) reference (.refclk);

    task automatic check(input bit condition, input string what);
        checks = checks + 1;
        if (!condition) begin
            failures = failures + 1;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    task automatic count_unknowns();
        logic [19:0] outputs;
        outputs = {hold, pfd_hold, sel_hi, sel_lo, pol, arm_open, arm_close, force_low, frame, pulse};
        for (int bit_index = 0; bit_index < 20; bit_index++)
            if ($isunknown(outputs[bit_index])) unknown_outputs = unknown_outputs + 1;
    endtask

    // The PFD leaves reset on the falling reference edge half a period before the ring
    real pfd_release = -1.0;

    always @(negedge pfd_hold) pfd_release = $realtime;

    task automatic check_release_order();
        real lead;
        lead = $realtime - pfd_release;
        check(pfd_release >= 0.0 && lead > 4.9 && lead < 5.1,
              $sformatf("PFD released %0.2f ns before the ring, not 5 ns", lead));
        check(refclk === 1'b1, "ring released away from a rising reference edge");
        check(pfd_hold === 1'b0, "PFD still held after the ring's release");
        pfd_release = -1.0;
    endtask

    // Frame, arm and pulse bookkeeping
    real arm_rise = -1.0;
    real arm_fall = -1.0;
    int  arm_rises = 0;
    real frame_rise = -1.0;
    real pulse_rise = -1.0;
    real pulse_fall = -1.0;
    int  pulse_rises = 0;
    int  pulse_falls = 0;
    int  frames_checked = 0;

    always @(posedge arm_close) begin
        arm_rise = $realtime;
        arm_rises = arm_rises + 1;
    end

    always @(negedge arm_close) arm_fall = $realtime;

    always @(posedge frame) frame_rise = $realtime;

    always @(posedge pulse) begin
        pulse_rise = $realtime;
        pulse_rises = pulse_rises + 1;
    end

    always @(negedge pulse) begin
        pulse_fall = $realtime;
        pulse_falls = pulse_falls + 1;
    end

    // Tap 0 rose one B-buffer delay before the frame strobe
    function automatic real opening_edge(real open);
        return open - dut.clock_ps / 1000.0;
    endfunction

    // The wanted close: the code's ring edge plus its tap's close delay
    function automatic real wanted_close(int value, real open);
        return opening_edge(open) + dut.close_time(value) / 1000.0;
    endfunction

    // Count the closes of the selected tap and polarity that fall inside the arm window
    function automatic int candidates_inside(int tap, bit polarity, real open, real from, real to);
        int count;
        int edges;
        real at;
        count = 0;
        for (int half = -2; half <= 8; half++) begin
            edges = tap + 33 * half;
            if ((edges % 2 == 0) == (polarity == 1'b0)) begin
                at = opening_edge(open) + dut.close_time(edges) / 1000.0;
                if (at > from && at < to) count = count + 1;
            end
        end
        return count;
    endfunction

    function automatic int onehot_index(logic [5:0] value);
        int index;
        index = -1;
        for (int i = 0; i < 6; i++) if (value[i]) index = (index == -1) ? i : -2;
        return index;
    endfunction

    task automatic check_frame(input int value, input real open);
        int tap;
        int found;
        real target;
        real measured;
        tap = (value % 66) % 33;
        check(onehot_index(sel_hi) == tap / 6, $sformatf("code %0d: sel_hi %b", value, sel_hi));
        check(onehot_index(sel_lo) == tap % 6, $sformatf("code %0d: sel_lo %b", value, sel_lo));
        check(pol == value[0], $sformatf("code %0d: pol %b", value, pol));
        check(arm_rises == 1, $sformatf("code %0d: arm_close rose %0d times", value, arm_rises));
        target = wanted_close(value, open);
        check(arm_rise >= 0.0 && target > arm_rise + WindowMargin && target < arm_fall - WindowMargin,
              $sformatf("code %0d: edge at %0.2f ns outside window %0.2f to %0.2f", value, target - open,
                        arm_rise - open, arm_fall - open));
        check(arm_fall - arm_rise > 9.9 && arm_fall - arm_rise < 10.1,
              $sformatf("code %0d: window %0.2f ns long", value, arm_fall - arm_rise));
        found = candidates_inside(tap, pol, open, arm_rise, arm_fall);
        check(found == 1, $sformatf("code %0d: %0d candidate edges in the window", value, found));

        // Compare the pulse with the model's own equation
        measured = 1000.0 * (pulse_fall - pulse_rise);
        check(pulse_rises == 1 && pulse_falls == 1,
              $sformatf("code %0d: pulse rose %0d and fell %0d times", value, pulse_rises, pulse_falls));
        check(measured - dut.width(value) < WidthTolerance * 1000.0
              && dut.width(value) - measured < WidthTolerance * 1000.0,
              $sformatf("code %0d: pulse %0.3f ps wide, equation %0.3f ps", value, measured, dut.width(value)));
    endtask

    // Stimulus and checks
    real en_rise;
    real released;

    // en leaves its unknown power-up state low, as it must while the supplies rise
    initial begin
        en = 1'b0;
        #1.0;
        count_unknowns();
        check(hold === 1'b1 && pfd_hold === 1'b1 && force_low === 1'b1 && arm_open === 1'b0
              && arm_close === 1'b0 && pulse === 1'b0, "reset values with en low");

        // release 16 reference periods after en rises
        #4.0;
        en = 1'b1;
        en_rise = $realtime;
        @(negedge hold);
        released = $realtime;
        check(released > 161.9 && released < 162.1, $sformatf("hold released at %0.3f ns", released));
        check_release_order();

        // every code, one a frame, oe high
        oe = 1'b1;
        run_codes();

        // oe low for one frame: no arm_open and no pulse in it
        check_oe_gap();

        // en falls mid-pulse: hold, force_low, pulse low and no arm at once
        check_en_drop();

        // short en pulses keep the hold for 16 periods after the last one
        check_short_en();

        // stage 0 held so that three edges circulate: the hold restarts and one edge runs
        check_three_edges();

        $display("lapctl_tb: %0d checks, %0d frames", checks, frames_checked);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", checks - failures, failures);
        $finish;
    end

    task automatic wait_frame_open(output real open);
        @(posedge frame);
        open = $realtime;
    endtask

    task automatic wait_until(input real at);
        #(at - $realtime);
    endtask

    // Each frame's checks run at fixed times after its strobe
    task automatic run_frame(input int value, input int previous, inout real open);
        wait_until(open + 8.0);
        code = 7'(value);
        wait_until(open + 29.0);
        if (previous >= 0) begin
            check_frame(previous, open);
            frames_checked = frames_checked + 1;
        end
        pulse_rises = 0;
        pulse_falls = 0;
        wait_until(open + 29.5);
        check(force_low === 1'b0, "force_low high before 30 ns");
        wait_until(open + 30.5);
        check(force_low === 1'b1, "force_low low at 30.5 ns");
        arm_rises = 0;
        arm_rise = -1.0;
        arm_fall = -1.0;
        wait_until(open + 34.5);
        check(force_low === 1'b1, "force_low low at 34.5 ns");
        wait_until(open + 35.5);
        check(force_low === 1'b0, "force_low still high at 35.5 ns");
        check(arm_open === 1'b1, "arm_open low at 35.5 ns with oe high");
        wait_until(open + 40.0 + OpeningCheck);
        check(frame === 1'b1 && force_low === 1'b0 && arm_open === 1'b1,
              "opening edge without the frame strobe, or with force_low high or arm_open low");
        wait_until(open + 45.5);
        check(arm_open === 1'b0, "arm_open still high at 5.5 ns");
        open = frame_rise;
    endtask

    task automatic run_codes();
        real open;
        wait_frame_open(open);
        for (int value = 0; value <= 128; value++)
            run_frame(value < 128 ? value : 0, value - 1, open);
    endtask

    task automatic check_oe_gap();
        real open;
        int rises_before;
        wait_frame_open(open);
        #7.0;
        oe = 1'b0;
        #23.0;
        rises_before = pulse_rises;
        wait_frame_open(open);
        wait_frame_open(open);
        #36.0;
        check(arm_open === 1'b0, "arm_open high two frames after oe fell");
        check(pulse_rises == rises_before, "pulse opened in the two frames after oe fell");
        oe = 1'b1;
        wait_frame_open(open);
        wait_frame_open(open);
        #30.0;
        rises_before = pulse_rises;
        wait_frame_open(open);
        #36.0;
        check(arm_open === 1'b1, "arm_open low three frames after oe rose");
        check(pulse_rises == rises_before + 1, "no single pulse in the third frame after oe rose");
    endtask

    task automatic check_en_drop();
        real open;
        code = 7'd100;
        wait_frame_open(open);
        wait_frame_open(open);
        #10.0;
        check(pulse === 1'b1, "code 100 pulse not open 10 ns into its frame");
        en = 1'b0;
        #0.5;
        check(hold === 1'b1 && pfd_hold === 1'b1 && force_low === 1'b1 && arm_open === 1'b0
              && arm_close === 1'b0 && pulse === 1'b0,
              "en falling mid-pulse: hold, PFD hold, force_low, pulse and arms not at once");
        count_unknowns();
        #20.0;
        en = 1'b1;
        @(negedge hold);
        check($realtime - 30.5 > 150.0, "hold released too soon after en returned");
        check_release_order();
    endtask

    task automatic check_short_en();
        real last_rise;
        real open;
        wait_frame_open(open);
        #3.0;
        repeat (3) begin
            en = 1'b0;
            #1.0;
            check(hold === 1'b1, "hold not asserted by a 1 ns en pulse");
            en = 1'b1;
            last_rise = $realtime;
            #37.0;
            check(hold === 1'b1, "hold released within 37 ns of a short en pulse");
        end
        @(negedge hold);
        check($realtime - last_rise > 150.0 && $realtime - last_rise < 170.0,
              $sformatf("hold released %0.2f ns after the last en pulse", $realtime - last_rise));
    endtask

    // Ring edges: stages whose output still equals their input's
    function automatic int ring_edges();
        int count;
        count = 0;
        for (int stage = 0; stage < 33; stage++)
            if (dut.node[stage] === dut.node[(stage + 32) % 33]) count = count + 1;
        return count;
    endfunction

    // Stage 0 held past the logic while locked, from start to start + length after tap 0 rose
    localparam int Disturbances = 9;
    localparam real RestartLimit = 50.0;
    localparam real ReleaseLimit = 200.0;

    real hold_starts [Disturbances] = '{1.0, 1.0, 1.0, 1.5, 1.5, 1.5, 2.0, 2.0, 2.0};
    real hold_lengths [Disturbances] = '{2.0, 1.0, 1.5, 1.0, 1.5, 2.0, 1.0, 1.5, 2.0};

    task automatic check_three_edges();
        for (int index = 0; index < Disturbances; index++)
            check_disturbance(hold_starts[index], hold_lengths[index], 13 * index + 5);
    endtask

    task automatic check_disturbance(input real start, input real length, input int value);
        string held;
        real open;
        real restarted;
        bit restart_seen;
        held = $sformatf("stage 0 held %0.1f to %0.1f ns", start, start + length);

        // Hold stage 0 in a locked frame
        wait_frame_open(open);
        wait_until(opening_edge(open) + start);
        force dut.stage_hold = 1'b1;
        #(length);
        release dut.stage_hold;
        #0.01;
        check(ring_edges() == 3, $sformatf("%s: %0d edges in the ring, not 3", held, ring_edges()));

        // Wait for the mode check to restart the hold
        fork
            @(posedge hold);
            #(RestartLimit);
        join_any
        disable fork;
        restarted = $realtime;
        restart_seen = (hold === 1'b1);
        check(restart_seen, $sformatf("%s: hold not restarted within %0.0f ns", held, RestartLimit));

        // Release after 16 reference periods
        if (restart_seen) begin
            #0.5;
            check(dut.lap_controller.restart_request === 1'b0,
                  $sformatf("%s: restart request still high with the hold restarted", held));
            #9.5;
            check(pfd_hold === 1'b1, $sformatf("%s: PFD not held 10 ns after the hold restarted", held));
            fork
                @(negedge hold);
                #(ReleaseLimit);
            join_any
            disable fork;
            check(hold === 1'b0 && $realtime - restarted > 159.9 && $realtime - restarted < 160.1,
                  $sformatf("%s: hold released %0.2f ns after it restarted", held, $realtime - restarted));
            if (hold === 1'b0) check_release_order();
            count_unknowns();
        end

        // Recover with a short en pulse, so that the next disturbance starts from one edge
        if (!restart_seen || hold !== 1'b0) begin
            en = 1'b0;
            #1.0;
            en = 1'b1;
            @(negedge hold);
        end

        // Check for one edge and two pulses of the right width within four frames
        wait_frame_open(open);
        check(ring_edges() == 1, $sformatf("%s: %0d edges in the ring after the restart", held, ring_edges()));
        run_frame(value, -1, open);
        run_frame(127 - value, value, open);
        run_frame(value, 127 - value, open);
        check(!hold, $sformatf("%s: hold asserted again with a single edge", held));
    endtask

    initial begin
        #20000;
        $display("FAIL: time-out");
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
