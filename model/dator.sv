// DATOR real-number model
`timescale 1ps / 10fs

module dator_model (
    input  logic       refclk,
    input  logic       en,
    input  logic       oe,
    input  logic [6:0] code,
    output logic       pulse,
    output logic       frame
);

    localparam int Stages = 33;
    localparam int Fall = 0;
    localparam int Rise = 1;

    // Held ring: stage 0 output high, so tap 0 low, and the chain behind it alternating
    localparam logic [Stages-1:0] HeldRing = 33'h1_5555_5555;

    // Delays from block runs, in ps, indexed by tap edge direction
    real period_ps;
    real stage_delay [Stages][2];
    real close_delay [Stages][2];
    real open_ps;
    real clock_ps;
    real ring_period;

    // Parameter file
    function automatic bit is_digit(byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic bit is_number(string word);
        int position = 0;
        int digits = 0;
        int exponent_digits = 0;
        if (position < word.len() && (word[position] == "+" || word[position] == "-")) position++;
        while (position < word.len() && is_digit(word[position])) begin
            position++;
            digits++;
        end
        if (position < word.len() && word[position] == ".") begin
            position++;
            while (position < word.len() && is_digit(word[position])) begin
                position++;
                digits++;
            end
        end
        if (digits == 0) return 1'b0;
        if (position < word.len() && (word[position] == "e" || word[position] == "E")) begin
            position++;
            if (position < word.len() && (word[position] == "+" || word[position] == "-")) position++;
            while (position < word.len() && is_digit(word[position])) begin
                position++;
                exponent_digits++;
            end
            if (exponent_digits == 0) return 1'b0;
        end
        return position == word.len();
    endfunction

    function automatic int tap_index(string word);
        for (int position = 0; position < word.len(); position++)
            if (!is_digit(word[position])) return -1;
        if (word.len() == 0 || word.len() > 2 || word.atoi() >= Stages) return -1;
        return word.atoi();
    endfunction

    task automatic read_parameters(input string path);
        int file;
        int line_number;
        int words;
        int tap;
        int direction;
        real value;
        string line;
        string keyword;
        string index_word;
        string edge_word;
        string value_word;
        string extra;
        bit seen_period;
        bit seen_open;
        bit seen_clock;
        bit seen_stage [Stages][2];
        bit seen_close [Stages][2];

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "dator model: cannot open parameter file %s", path);
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            words = $sscanf(line, "%s %s %s %s %s", keyword, index_word, edge_word, value_word, extra);
            if (words <= 0 || keyword[0] == "#") continue;

            // Scalar entries
            if (keyword == "period_ps" || keyword == "open" || keyword == "clock") begin
                if (words != 2 || !is_number(index_word))
                    $fatal(1, "%s:%0d: expected '%s VALUE' in ps", path, line_number, keyword);
                value = index_word.atoreal();
                if (value <= 0.0) $fatal(1, "%s:%0d: %s must be positive", path, line_number, keyword);
                if (keyword == "period_ps") begin
                    if (seen_period) $fatal(1, "%s:%0d: period_ps given twice", path, line_number);
                    seen_period = 1'b1;
                    period_ps = value;
                end else if (keyword == "open") begin
                    if (seen_open) $fatal(1, "%s:%0d: open given twice", path, line_number);
                    seen_open = 1'b1;
                    open_ps = value;
                end else begin
                    if (seen_clock) $fatal(1, "%s:%0d: clock given twice", path, line_number);
                    seen_clock = 1'b1;
                    clock_ps = value;
                end

            // Per-tap entries
            end else if (keyword == "stage" || keyword == "close") begin
                tap = (words >= 2) ? tap_index(index_word) : -1;
                direction = (edge_word == "rise") ? Rise : (edge_word == "fall") ? Fall : -1;
                if (words != 4 || tap < 0 || direction < 0 || !is_number(value_word))
                    $fatal(1, "%s:%0d: expected '%s K rise|fall VALUE' with K from 0 to 32", path,
                           line_number, keyword);
                value = value_word.atoreal();
                if (value <= 0.0) $fatal(1, "%s:%0d: %s delay must be positive", path, line_number, keyword);
                if (keyword == "stage") begin
                    if (seen_stage[tap][direction])
                        $fatal(1, "%s:%0d: stage %0d %s given twice", path, line_number, tap, edge_word);
                    seen_stage[tap][direction] = 1'b1;
                    stage_delay[tap][direction] = value;
                end else begin
                    if (seen_close[tap][direction])
                        $fatal(1, "%s:%0d: close %0d %s given twice", path, line_number, tap, edge_word);
                    seen_close[tap][direction] = 1'b1;
                    close_delay[tap][direction] = value;
                end
            end else begin
                $fatal(1, "%s:%0d: unknown entry '%s'", path, line_number, keyword);
            end
        end
        $fclose(file);

        // Check that every entry is there
        if (!seen_period) $fatal(1, "%s: no period_ps entry", path);
        if (!seen_open) $fatal(1, "%s: no open entry", path);
        if (!seen_clock) $fatal(1, "%s: no clock entry", path);
        ring_period = 0.0;
        for (int stage = 0; stage < Stages; stage++) begin
            for (int edge_kind = Fall; edge_kind <= Rise; edge_kind++) begin
                if (!seen_stage[stage][edge_kind])
                    $fatal(1, "%s: no stage %0d %s entry", path, stage, edge_kind == Rise ? "rise" : "fall");
                if (!seen_close[stage][edge_kind])
                    $fatal(1, "%s: no close %0d %s entry", path, stage, edge_kind == Rise ? "rise" : "fall");
                ring_period += stage_delay[stage][edge_kind];
            end
        end
        if (ring_period - period_ps > 1.0 || period_ps - ring_period > 1.0)
            $fatal(1, "%s: the 66 stage delays add up to %0.3f ps, not period_ps %0.3f", path, ring_period,
                   period_ps);
    endtask

    // Read the file named by +params= before anything moves
    bit ready = 1'b0;

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "dator model: no parameter file, give +params=PATH");
        read_parameters(path);
        ready = 1'b1;
    end

    // Equation of the width, for the benches
    function automatic real edge_time(int edges);
        int laps;
        real total;
        laps = (edges >= 0) ? edges / (2 * Stages) : -((-edges + 2 * Stages - 1) / (2 * Stages));
        total = laps * ring_period;
        for (int step = 1; step <= edges - laps * 2 * Stages; step++)
            total += stage_delay[step % Stages][(step % 2 == 0) ? Rise : Fall];
        return total;
    endfunction

    // Close of the pulse on the given ring edge, from tap 0's rising edge
    function automatic real close_time(int edges);
        int tap;
        tap = edges % Stages;
        if (tap < 0) tap += Stages;
        return edge_time(edges) + close_delay[tap][(edges % 2 == 0) ? Rise : Fall];
    endfunction

    function automatic real width(int value);
        return close_time(value) - open_ps;
    endfunction

    // Lap controller, clocked from the B taps
    logic       hold;
    logic       pfd_hold;
    logic [5:0] sel_hi;
    logic [5:0] sel_lo;
    logic       pol;
    logic       arm_open;
    logic       arm_close;
    logic       force_low;
    logic [Stages-1:0] tap_b = ~HeldRing;

    lapctl lap_controller (
        .refclk,
        .clk0(tap_b[0]),
        .tap11(tap_b[11]),
        .tap22(tap_b[22]),
        .en,
        .oe,
        .code,
        .hold,
        .pfd_hold,
        .sel_hi,
        .sel_lo,
        .pol,
        .arm_open,
        .arm_close,
        .force_low,
        .frame
    );

    // Stage 0 hold input, which a bench can force high on its own to disturb the ring as a glitch would
    wire stage_hold = hold;

    // Ring. node[k] is stage k's output and edge_at[k] the exact time of its last edge, so that
    // the 10 fs time step rounds each edge once and never accumulates along the ring. The loop
    // is not modelled: the ring runs at the period of its stage delays from its release.
    logic [Stages-1:0] node = HeldRing;
    logic [Stages-1:0] tap_a;
    real edge_at [Stages];

    assign tap_a = ~node;

    // Stage 0: held high while its hold input is not low, otherwise an inverter from node 32
    always begin : stage_zero
        logic hold_seen;
        logic value;
        real started;
        real due;
        @(node[Stages-1] or stage_hold);
        wait (ready);
        started = (stage_hold !== hold_seen) ? $realtime : edge_at[Stages-1];
        hold_seen = stage_hold;
        value = (stage_hold !== 1'b0) ? 1'b1 : !node[Stages-1];

        // Switch until the output agrees, because hold can move while the stage switches
        while (value !== node[0]) begin
            due = started + stage_delay[0][value ? Fall : Rise];
            if (due < $realtime) $fatal(1, "dator model: stage 0 edge due in the past at %0.3f ps", $realtime);
            #(due - $realtime);
            if (stage_hold !== 1'b0) value = 1'b1;
            if (value !== node[0]) begin
                edge_at[0] = due;
                node[0] = value;
            end
            started = $realtime;
            hold_seen = stage_hold;
            value = (stage_hold !== 1'b0) ? 1'b1 : !node[Stages-1];
        end
    end

    // Stages 1 to 32
    for (genvar stage = 1; stage < Stages; stage++) begin : stages
        always begin
            logic value;
            real due;
            @(node[stage-1]);
            value = !node[stage-1];
            due = edge_at[stage-1] + stage_delay[stage][value ? Fall : Rise];
            if (due < $realtime) $fatal(1, "dator model: stage %0d edge due in the past at %0.3f ps", stage, $realtime);
            #(due - $realtime);

            // A pulse shorter than the stage delay is outside what the model covers
            if (node[stage-1] !== !value)
                $fatal(1, "dator model: stage %0d input switched back within its delay at %0.3f ps", stage,
                       $realtime);
            edge_at[stage] = due;
            node[stage] = value;
        end
    end

    // B taps, one buffer delay after their node
    for (genvar stage = 0; stage < Stages; stage++) begin : b_taps
        always @(node[stage]) tap_b[stage] <= #(clock_ps) !node[stage];
    end

    // Mux: tap 6 * group + index, slots 33 to 35 tied low, -1 unless both selects are one-hot
    function automatic int one_hot_index(logic [5:0] lines);
        int index = -1;
        for (int line = 0; line < 6; line++) begin
            if (lines[line] === 1'bx || lines[line] === 1'bz) return -1;
            if (lines[line]) begin
                if (index >= 0) return -1;
                index = line;
            end
        end
        return index;
    endfunction

    int selected;

    always @(sel_hi or sel_lo)
        selected = (one_hot_index(sel_hi) < 0 || one_hot_index(sel_lo) < 0) ? -1
                 : 6 * one_hot_index(sel_hi) + one_hot_index(sel_lo);

    // Pulser latch, reset-dominant
    wire resetting = force_low | ~en;

    always @(resetting) pulse = resetting ? 1'b0 : pulse;

    // Open: tap 0 rising plus the open delay, while armed
    always begin : opening
        real due;
        @(negedge node[0]);
        due = edge_at[0] + open_ps;
        #(due - $realtime);
        pulse = resetting ? 1'b0 : arm_open ? 1'b1 : pulse;
    end

    // Close: pol 0 takes the selected tap's rising edge, pol 1 its falling edge, each after its own delay
    for (genvar tap = 0; tap < Stages; tap++) begin : closing
        always begin
            logic tap_rose;
            real due;
            @(node[tap]);
            tap_rose = tap_a[tap];
            if (selected < 0 || $isunknown(pol)) begin
                if (arm_close !== 1'b0) pulse = 1'bx;
            end else if (selected == tap && pol == !tap_rose) begin
                due = edge_at[tap] + close_delay[tap][tap_rose ? Rise : Fall];
                #(due - $realtime);
                pulse = arm_close ? 1'b0 : pulse;
            end
        end
    end

endmodule

// The 100 MHz reference of the model's benches, first rising edge at 2 ns (times in ps)
module dator_reference #(
    parameter real Period = 10000.0,
    parameter real FirstEdge = 2000.0
) (
    // low from the start without an edge at time 0, which the logic would take for one
    output logic refclk = 1'b0
);
    initial begin
        #(FirstEdge);
        forever begin
            refclk = 1'b1;
            #(Period / 2);
            refclk = 1'b0;
            #(Period / 2);
        end
    end
endmodule
