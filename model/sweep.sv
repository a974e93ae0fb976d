// DATOR model transfer sweep
`timescale 1ns / 1ps

module dator_sweep;

    localparam real RefPeriod = 10.0;
    localparam int Codes = 128;

    logic       refclk;
    logic       en = 1'b0;
    logic       oe = 1'b0;
    logic [6:0] code = '0;
    logic       pulse;
    logic       frame;

    dator_model dut (.*);

    // Reference, first rising edge at 2 ns
    dator_reference #(.Period(RefPeriod * 1000.0)) reference (.refclk);

    // Pulse edges
    real rise_at;
    real fall_at;
    int  rises = 0;
    int  falls = 0;

    always @(posedge pulse) begin
        rise_at = $realtime;
        rises++;
    end

    always @(negedge pulse) begin
        fall_at = $realtime;
        falls++;
    end

    always @(pulse)
        if ($isunknown(pulse)) $fatal(1, "sweep: unknown pulse at %0.3f ns", $realtime);

    // One code a frame: a code set in one frame sets the width of the next frame's pulse
    initial begin
        real open;
        int missing;
        missing = 0;
        #5.0;
        en = 1'b1;
        @(negedge dut.hold);
        oe = 1'b1;
        repeat (3) @(posedge frame);
        $display("sweep: ring released, %0d codes follow", Codes);
        for (int value = 0; value <= Codes; value++) begin
            @(posedge frame);
            open = $realtime;
            #8.0;
            code = 7'(value < Codes ? value : 0);
            #(open + 29.0 - $realtime);

            // Report the pulse of this frame
            if (value > 0) begin
                if (rises == 1 && falls == 1 && fall_at > rise_at) begin
                    $display("width %0d %0.4f", value - 1, 1000.0 * (fall_at - rise_at));
                end else begin
                    $display("sweep: code %0d gave %0d rising and %0d falling pulse edges", value - 1, rises,
                             falls);
                    missing++;
                end
            end
            rises = 0;
            falls = 0;
        end
        if (missing > 0) $fatal(1, "sweep: %0d codes without a single pulse", missing);
        $display("sweep: done, %0d codes", Codes);
        $finish;
    end

    initial begin
        #20000;
        $fatal(1, "sweep: time-out");
    end

endmodule
