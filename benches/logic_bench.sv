// Self-checking testbench of the Tulpix logic around the real-number model

`timescale 1ns / 1ps

module logic_bench;

    localparam real PHOTON = 1.084;
    localparam real FRAME = 5000.0;
    localparam real SETTLE = 100.0;

    logic clk;
    logic rst = 1'b1;
    logic rst_n;
    logic enable = 1'b0;
    logic frame_end = 1'b0;
    logic comp, pump, pump_strobe, overflow, overrange;
    logic [11:0] count;

    int failures = 0;
    int unknown = 0;
    int strobes = 0;
    int seed = 11;
    real pump_rise = -100.0;
    real pump_fall = -100.0;
    real last_start = 0.0;

    tulpix_model channel (
        .clk(clk), .rst(rst), .rst_n(rst_n), .enable(enable), .frame_end(frame_end),
        .comp(comp), .pump(pump), .pump_strobe(pump_strobe), .count(count),
        .overflow(overflow), .overrange(overrange)
    );

    pump_clock clock (.clk(clk));

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // pump shape: three cycles high, at least two low, never while disabled at its start
    always @(posedge pump_strobe) strobes++;
    always @(posedge pump) begin
        check(pump_rise < 0.0 || $realtime - pump_rise >= 49.9,
              $sformatf("pumps %0.1f ns apart", $realtime - pump_rise));
        pump_rise = $realtime;
    end
    always @(negedge pump) begin
        check(pump_rise < 0.0 || ($realtime - pump_rise > 29.9 && $realtime - pump_rise < 30.1),
              $sformatf("pump %0.1f ns long", $realtime - pump_rise));
        pump_fall = $realtime;
    end

    function automatic int unknown_bits();
        logic [16:0] outputs;
        int total;
        outputs = {comp, pump, pump_strobe, count, overflow, overrange};
        total = 0;
        for (int bit_index = 0; bit_index < 17; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) total++;
        return total;
    endfunction

    // photons
    function automatic real uniform();
        return ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    endfunction

    task automatic poisson(input real start, input real stop, input real current);
        real time_ns;
        time_ns = start - $ln(uniform()) * PHOTON / current;
        while (time_ns < stop) begin
            channel.sensor.add(time_ns, 9.0, PHOTON);
            time_ns = time_ns - $ln(uniform()) * PHOTON / current;
        end
    endtask

    // one frame from now: reset, baseline `settle` after release, then the frame and its latch
    // Returns the strobes of the frame, the output change and the injected charge in fC.
    task automatic frame(input real length, input real settle, output int counted,
                         output real residual, output real injected);
        real base_charge, base_out;
        int first;
        rst = 1'b1;
        #50 rst = 1'b0;
        #(settle);
        enable = 1'b1;
        first = strobes;
        base_out = channel.out;
        base_charge = channel.photons;
        #(length - 60.0) enable = 1'b0;
        #60;
        residual = channel.out - base_out;
        injected = channel.photons - base_charge;
        counted = strobes - first;
        #5 frame_end = 1'b1;
        #30 frame_end = 1'b0;
        #10;
    endtask

    // one burst `lead` ns ahead of the baseline or of the end sample of a frame from now
    task automatic burst_frame(input real charge, input real lead, input bit at_end,
                               input real length, input real settle);
        real sample;
        int pumps;
        real residual, injected;
        string name;
        name = at_end ? "end sample" : "baseline";
        sample = $realtime + 50.0 + settle + (at_end ? length : 0.0);
        channel.sensor.add(sample - lead, 9.0, charge);
        frame(length, settle, pumps, residual, injected);
        check(overrange === 1'b1, $sformatf("%0.1f fC %0.0f ns before the %s not flagged",
                                           charge, lead, name));
    endtask

    function automatic real error_pct(input int pumps, input real residual, input real injected);
        return 100.0 * (pumps * channel.pump_source.package_fc + channel.csa.gain * residual
                        - injected) / injected;
    endfunction

    int pumps, held;
    real residual, injected, now;

    initial begin
        // reset: asserted from power-up, every output known while it is low and after release
        #1 rst_n = 1'b0;
        #14 unknown += unknown_bits();
        check(unknown == 0, $sformatf("%0d unknown outputs in reset", unknown));
        check(pump === 1'b0 && count === 12'd0 && overrange === 1'b0, "outputs not cleared in reset");
        #10 rst_n = 1'b1;
        #30 unknown += unknown_bits();
        check(unknown == 0, "unknown outputs after reset");

        // no photons: leakage alone stays under the threshold
        frame(FRAME, SETTLE, pumps, residual, injected);
        check(count == 0 && pumps == 0, $sformatf("dark frame counted %0d", count));
        check(overrange === 1'b0 && overflow === 1'b0, "flags set in a dark frame");

        // one photon burst of 15 fC draws one pump
        now = $realtime;
        channel.sensor.add(now + 400.0, 9.0, 15.0);
        frame(FRAME, SETTLE, pumps, residual, injected);
        check(count == 1 && pumps == 1, $sformatf("15 fC counted %0d pumps", count));

        // rated rate: the latch reads the strobes, the charge balances and the flag stays low
        now = $realtime;
        poisson(now + 50.0, now + FRAME + 200.0, 0.2);
        frame(FRAME, SETTLE, pumps, residual, injected);
        check(count == pumps, $sformatf("latch %0d against %0d strobes at 0.2 uA", count, pumps));
        check(pumps > 40 && pumps < 60, $sformatf("%0d pumps at 0.2 uA", pumps));
        check($abs(error_pct(pumps, residual, injected)) < 1.5,
              $sformatf("counted charge %0.2f%% off at 0.2 uA", error_pct(pumps, residual, injected)));
        check(overrange === 1'b0, "overrange at the rated 0.2 uA");

        // above the maximum rate the pump runs back-to-back and the flag is set
        now = $realtime;
        poisson(now + 50.0, now + FRAME + 200.0, 0.6);
        frame(FRAME, SETTLE, pumps, residual, injected);
        check(count == pumps, $sformatf("latch %0d against %0d strobes at 0.6 uA", count, pumps));
        check(pumps >= 95 && pumps <= 100, $sformatf("%0d pumps at 0.6 uA", pumps));
        check(overrange === 1'b1, "no overrange at 0.6 uA");

        // the next frame clears the flag, and the latch holds until its frame end
        now = $realtime;
        poisson(now + 50.0, now + FRAME + 200.0, 0.1);
        held = count;
        fork
            frame(FRAME, SETTLE, pumps, residual, injected);
            begin
                #2000 check(count == held && overrange === 1'b1, "latch changed inside a frame");
            end
        join
        check(count == pumps && overrange === 1'b0, "flag or count not cleared by the next frame");

        // a burst of two packages stays unflagged, one of 15 packages is flagged
        now = $realtime;
        channel.sensor.add(now + 400.0, 9.0, 40.0);
        frame(FRAME, SETTLE, pumps, residual, injected);
        check(overrange === 1'b0 && count == 2, $sformatf("40 fC burst: %0d pumps, flag %b", count, overrange));
        now = $realtime;
        channel.sensor.add(now + 400.0, 9.0, 300.0);
        frame(FRAME, SETTLE, pumps, residual, injected);
        check(overrange === 1'b1, "300 fC burst not flagged");

        // bursts 60 ns to 300 ns before either sample
        // Before the baseline the frame settles 400 ns, so that each burst lands after the reset.
        for (real lead = 100.0; lead <= 300.0; lead += 100.0) begin
            burst_frame(150.0, lead, 1'b1, 1000.0, SETTLE);
            burst_frame(216.8, lead, 1'b1, 1000.0, SETTLE);
            burst_frame(100.0, lead, 1'b0, 1000.0, 400.0);
            burst_frame(216.8, lead, 1'b0, 1000.0, 400.0);
        end
        burst_frame(100.0, 60.0, 1'b0, 1000.0, SETTLE);

        // rated frames after them leave the flag clear
        for (int repeat_index = 0; repeat_index < 3; repeat_index++) begin
            now = $realtime;
            poisson(now + 50.0, now + FRAME + 200.0, 0.2);
            frame(FRAME, SETTLE, pumps, residual, injected);
            check(overrange === 1'b0, "overrange at the rated 0.2 uA after a flagged frame");
        end

        // no pump while disabled
        now = $realtime;
        held = strobes;
        rst = 1'b1;
        #50 rst = 1'b0;
        channel.sensor.add($realtime + 100.0, 9.0, 50.0);
        #1000 check(strobes == held, "a pump while disabled");

        // saturation: 4096 pumps and more read 4095 with the overflow flag
        now = $realtime;
        channel.sensor.add(now + 200.0, 220000.0, 0.6 * 220000.0);
        frame(216000.0, SETTLE, pumps, residual, injected);
        check(pumps > 4095, $sformatf("only %0d pumps in the long frame", pumps));
        check(count == 12'hfff && overflow === 1'b1, $sformatf("count %0d, overflow %b", count, overflow));

        $display("reset_unknown_outputs = %0d", unknown);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
