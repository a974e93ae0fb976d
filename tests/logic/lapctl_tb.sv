// Lap controller self-checking testbench
`timescale 1ns / 1ps

module lapctl_tb;

    localparam real RefPeriod = 10.0;
    localparam real Stage = 10.0 / 66.0;
    localparam real StartDelay = 0.3;
    localparam real CloseOffset = 0.35;
    localparam real WindowMargin = 2.0;

    logic       refclk = 1'b0;
    logic       clk0 = 1'b0;
    logic       tap11 = 1'b0;
    logic       tap22 = 1'b0;
    logic       en;
    logic       oe = 1'b0;
    logic [6:0] code = '0;
    logic       hold;
    logic       pfd_hold;
    logic [5:0] sel_hi;
    logic [5:0] sel_lo;
    logic       pol;
    logic       arm_open;
    logic       arm_close;
    logic       force_low;
    logic       frame;

    integer failures = 0;
    integer unknown_outputs = 0;
    integer checks = 0;

    lapctl dut (.*);

    // Reference, first rising edge at 2 ns
    initial begin
        #2.0;
        forever begin
            refclk = 1'b1;
            #(RefPeriod / 2);
            refclk = 1'b0;
            #(RefPeriod / 2);
        end
    end

    // Ring stand-in: held while hold is high, then one edge circulating, locked to 10 ns
    real ring_start = -1.0;
    bit  three_edges = 1'b0;

    always @(negedge hold) ring_start = $realtime + StartDelay;

    always @(posedge hold) ring_start = -1.0;

    function automatic logic tap_level(int tap, real at);
        real phase;
        real first;
        phase = at - ring_start;
        phase = phase - RefPeriod * $floor(phase / RefPeriod);
        first = tap * Stage;
        if (tap % 2 == 0) return (phase >= first) && (phase < first + 5.0);
        return !((phase >= first) && (phase < first + 5.0));
    endfunction

    initial begin
        forever begin
            #0.01;
            if (ring_start >= 0.0 && $realtime >= ring_start) begin
                clk0  = tap_level(0, $realtime);
                tap11 = three_edges ? 1'b0 : tap_level(11, $realtime);
                tap22 = three_edges ? 1'b1 : tap_level(22, $realtime);
            end else begin
                clk0  = 1'b0;
                tap11 = tap_level(11, 0.0);
                tap22 = 1'b0;
            end
        end
    end

    task automatic check(input bit condition, input string what);
        checks = checks + 1;
        if (!condition) begin
            failures = failures + 1;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    task automatic count_unknowns();
        logic [18:0] outputs;
        outputs = {hold, pfd_hold, sel_hi, sel_lo, pol, arm_open, arm_close, force_low, frame};
        for (int bit_index = 0; bit_index < 19; bit_index++)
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

    // Frame bookkeeping, from the strobe
    real arm_rise = -1.0;
    real arm_fall = -1.0;
    int  arm_rises = 0;
    int  frame_code = -1;
    bit  frame_oe = 1'b0;
    bit  checking = 1'b0;
    int  frames_checked = 0;


    always @(posedge arm_close) begin
        arm_rise = $realtime;
        arm_rises = arm_rises + 1;
    end

    always @(negedge arm_close) arm_fall = $realtime;

    // The wanted closing edge: tap k in half h of period P, polarity c mod 2
    function automatic real wanted_edge(int value, real open);
        return open + value * Stage + CloseOffset;
    endfunction

    // Count the edges of the selected tap and polarity inside the arm window
    function automatic int candidates_inside(int tap, bit polarity, real open, real from, real to);
        int count;
        real at;
        count = 0;
        for (int half = -2; half <= 8; half++) begin
            if (((tap + half) % 2 == 0) == (polarity == 1'b0)) begin
                at = open + tap * Stage + 5.0 * half + CloseOffset;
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

    task automatic check_frame(input int value, input real open, input bit enabled);
        int tap;
        int found;
        real target;
        tap = (value % 66) % 33;
        check(onehot_index(sel_hi) == tap / 6, $sformatf("code %0d: sel_hi %b", value, sel_hi));
        check(onehot_index(sel_lo) == tap % 6, $sformatf("code %0d: sel_lo %b", value, sel_lo));
        check(pol == value[0], $sformatf("code %0d: pol %b", value, pol));
        check(arm_rises == 1, $sformatf("code %0d: arm_close rose %0d times", value, arm_rises));
        target = wanted_edge(value, open);
        check(arm_rise >= 0.0 && target > arm_rise + WindowMargin && target < arm_fall - WindowMargin,
              $sformatf("code %0d: edge at %0.2f ns outside window %0.2f to %0.2f", value, target - open,
                        arm_rise - open, arm_fall - open));
        check(arm_fall - arm_rise > 9.9 && arm_fall - arm_rise < 10.1,
              $sformatf("code %0d: window %0.2f ns long", value, arm_fall - arm_rise));
        found = candidates_inside(tap, pol, open, arm_rise, arm_fall);
        check(found == 1, $sformatf("code %0d: %0d candidate edges in the window", value, found));
    endtask

    // Stimulus and checks
    real en_rise;
    real released;
    int  ref_edges_seen;

    // en leaves its unknown power-up state low, as it must while the supplies rise
    initial begin
        en = 1'b0;
        #1.0;
        count_unknowns();
        check(hold === 1'b1 && pfd_hold === 1'b1 && force_low === 1'b1 && arm_open === 1'b0
              && arm_close === 1'b0, "reset values with en low");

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

        // oe low for one frame: no arm_open in it
        check_oe_gap();

        // en falls mid-pulse: hold, force_low and no arm at once
        check_en_drop();

        // short en pulses keep the hold for 16 periods after the last one
        check_short_en();

        // three edges in the ring restart the hold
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

    // The ring stand-in is exactly periodic, so the frame checks run on absolute times
    task automatic run_codes();
        real open;
        int previous;
        wait_frame_open(open);
        previous = 0;
        for (int value = 0; value <= 128; value++) begin
            wait_until(open + 8.0);
            code = 7'(value < 128 ? value : 0);
            if (value > 0) begin
                wait_until(open + 29.0);
                check_frame(previous, open, 1'b1);
                frames_checked = frames_checked + 1;
            end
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
            wait_until(open + 40.0 + StartDelay + 0.05);
            check(frame === 1'b1 && force_low === 1'b0 && arm_open === 1'b1,
                  "opening edge without the frame strobe, or with force_low high or arm_open low");
            wait_until(open + 45.5);
            check(arm_open === 1'b0, "arm_open still high at 5.5 ns");
            previous = value;
            open = open + 40.0;
        end
    endtask

    task automatic check_oe_gap();
        real open;
        wait_frame_open(open);
        #7.0;
        oe = 1'b0;
        wait_frame_open(open);
        wait_frame_open(open);
        #36.0;
        check(arm_open === 1'b0, "arm_open high two frames after oe fell");
        oe = 1'b1;
        wait_frame_open(open);
        wait_frame_open(open);
        wait_frame_open(open);
        #36.0;
        check(arm_open === 1'b1, "arm_open low three frames after oe rose");
    endtask

    task automatic check_en_drop();
        real open;
        code = 7'd100;
        wait_frame_open(open);
        wait_frame_open(open);
        #10.0;
        en = 1'b0;
        #0.5;
        check(hold === 1'b1 && pfd_hold === 1'b1 && force_low === 1'b1 && arm_open === 1'b0
              && arm_close === 1'b0, "en falling mid-pulse: hold, PFD hold, force_low and arms not at once");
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

    task automatic check_three_edges();
        real open;
        real wrong_from;
        wait_frame_open(open);
        #12.0;
        three_edges = 1'b1;
        wrong_from = $realtime;
        @(posedge hold);
        check($realtime - wrong_from < 50.0, $sformatf("hold restarted %0.2f ns after three edges", $realtime - wrong_from));
        #10.0;
        check(pfd_hold === 1'b1, "PFD not held 10 ns after the hold restarted");
        three_edges = 1'b0;
        @(negedge hold);
        check_release_order();
        count_unknowns();
        wait_frame_open(open);
        wait_frame_open(open);
        check(!hold, "hold asserted again with a single edge");
    endtask

    initial begin
        #20000;
        $display("FAIL: time-out");
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
