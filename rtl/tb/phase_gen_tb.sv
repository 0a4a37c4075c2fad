// Phase generator testbench

`timescale 1ns / 1fs

module phase_gen_tb;

    // Clock and chopping period
    localparam real CLOCK_HZ = 2.56e6;
    localparam real HALF_CLOCK_NS = 0.5e9 / CLOCK_HZ;
    localparam int PERIOD_CLOCKS = 128;
    localparam int HALF_PERIOD_CLOCKS = 64;
    localparam real CHOP_MIN_HZ = 19.9e3;
    localparam real CHOP_MAX_HZ = 20.1e3;

    // Reset and start-up sequence
    // The counter restarts at count 4, inside phase 1 for every DT, so the
    // first phase 1 ends 60 clocks after the synchroniser lets go.
    localparam int SYNC_CLOCKS = 2;
    localparam int FIRST_PHASE1_CLOCKS = SYNC_CLOCKS + 60;
    localparam int PRESET_PERIODS = 4;
    localparam int SETTLE_PERIODS = 32;
    localparam int SETTLE_COUNT = 32;
    localparam int SEQUENCE_CLOCK_LIMIT = (SETTLE_PERIODS + 2) * PERIOD_CLOCKS;

    // Model source and gain limits
    localparam real PI = 3.141592653589793;
    localparam real SIGNAL_HZ = 500.0;
    localparam real SIGNAL_AMPLITUDE = 0.5e-3;
    localparam int SIGNAL_CLOCKS = 5120;
    localparam int SETTLING_SIGNAL_PERIODS = 2;
    localparam int MEASURE_SIGNAL_PERIODS = 2;
    localparam real GAIN_MIN_DB = 39.5;
    localparam real GAIN_MAX_DB = 40.5;

    localparam int BENCH_CLOCK_LIMIT = 60000;
    localparam int HISTORY = 1024;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic ready = 1'b0;
    logic [1:0] dt = 2'd1;
    logic p1n, p2, po1n, settlen, presetn;
    real vin = 0.0;
    real vout;

    always #(HALF_CLOCK_NS) clk = !clk;

    phase_gen dut (
        .clk(clk), .en(en), .ready(ready), .dt(dt),
        .p1n(p1n), .p2(p2), .po1n(po1n), .settlen(settlen), .presetn(presetn)
    );

    frontend_model model (
        .clk(clk), .p1n(p1n), .p2(p2), .po1n(po1n), .settlen(settlen), .presetn(presetn),
        .vin(vin), .vout(vout)
    );

    // Drive the source on both clock edges
    always @(posedge clk or negedge clk) vin = SIGNAL_AMPLITUDE * $sin(2.0 * PI * SIGNAL_HZ * $realtime * 1.0e-9);

    // Restore the phases
    // PHF is made from PO1N in the clock buffers, so in logic it is the PHO phase.
    logic ph1, ph2, pho1, settle, preset;
    assign ph1 = !p1n;
    assign ph2 = p2;
    assign pho1 = !po1n;
    assign settle = !settlen;
    assign preset = !presetn;

    int failures = 0;
    bit finished = 1'b0;

    task automatic fail(input string check, input string expected, input string seen);
        failures++;
        $display("%t  FAIL %s: expected %s, seen %s", $realtime, check, expected, seen);
    endtask

    task automatic finish_bench();
        if (!finished) begin
            finished = 1'b1;
            $display("failures = %0d", failures);
            $finish;
        end
    endtask

    // Count rising edges and sample DT as the logic sees it
    int clock_index = 0;
    int armed_clocks = 0;
    logic [1:0] dt_sampled = 2'd0;

    always @(posedge clk) begin
        clock_index <= clock_index + 1;
        dt_sampled <= dt;
        armed_clocks <= (en && ready) ? armed_clocks + 1 : 0;
    end

    // Monitor state, updated half a clock after every rising edge
    logic prev_ph1 = 1'b1, prev_ph2 = 1'b0, prev_pho1 = 1'b1;
    logic prev_settle = 1'b1, prev_preset = 1'b1;
    int position = -1;
    int period_gap = 0;
    int previous_gap = 0;
    int periods_seen = 0;
    int period_number = 0;
    int both_low = 0;
    int ph1_rise_clock = -1, ph2_rise_clock = -1;
    int pho1_rise_clock = -1, pho1_fall_clock = -1;
    realtime period_end_time = 0.0;
    bit period_end_seen = 1'b0;
    bit preset_released = 1'b0, settle_released = 1'b0;
    bit preset_late = 1'b0, settle_late = 1'b0;
    int preset_release_period = -1, preset_release_count = -1;
    int settle_release_period = -1, settle_release_count = -1;
    int first_gap[HISTORY];
    int second_gap[HISTORY];
    int periods_checked = 0;
    int make_edges_checked = 0;
    int gaps_checked[1:4];
    real chop_hz = 0.0;
    event sampled;

    task automatic restart_sequence();
        position = -1;
        periods_seen = 0;
        both_low = 0;
        ph1_rise_clock = -1;
        ph2_rise_clock = -1;
        pho1_rise_clock = -1;
        pho1_fall_clock = -1;
        period_end_seen = 1'b0;
        preset_released = 1'b0;
        settle_released = 1'b0;
        preset_late = 1'b0;
        settle_late = 1'b0;
        preset_release_period = -1;
        preset_release_count = -1;
        settle_release_period = -1;
        settle_release_count = -1;
    endtask

    function automatic string outputs_text();
        return $sformatf("p1n p2 po1n settlen presetn %b%b%b%b%b", p1n, p2, po1n, settlen, presetn);
    endfunction

    task automatic check_parked(input string where);
        if ({p1n, p2, po1n, settlen, presetn} !== 5'b00000)
            fail({"parked ", where}, "p1n p2 po1n settlen presetn 00000", outputs_text());
    endtask

    // Check the phases while running
    task automatic check_running();
        bit ph1_rise, ph1_fall, ph2_rise, ph2_fall;
        int index;
        int settle_at;
        realtime now;

        now = $realtime;
        index = period_number % HISTORY;
        ph1_rise = ph1 && !prev_ph1;
        ph1_fall = !ph1 && prev_ph1;
        ph2_rise = ph2 && !prev_ph2;
        ph2_fall = !ph2 && prev_ph2;
        if (position >= 0) position++;

        if ((^{p1n, p2, po1n, settlen, presetn}) === 1'bx)
            fail("outputs known", "no X or Z", outputs_text());
        if (ph1 && ph2)
            fail("phases apart", "PH1 and PH2 never both high", "both high");
        if (!ph1 && !ph2) both_low++;

        // Phase 1 make edge and first gap
        if (ph1_rise) begin
            if (position >= 0) begin
                if (both_low != period_gap)
                    fail("first gap", $sformatf("%0d clocks with both phases low", period_gap),
                         $sformatf("%0d", both_low));
                if (period_gap >= 1 && period_gap <= 4) gaps_checked[period_gap]++;
                first_gap[index] = both_low;
            end
            if (pho1_fall_clock >= 0 && clock_index - pho1_fall_clock != HALF_PERIOD_CLOCKS + period_gap - previous_gap)
                fail("PHO2 width", $sformatf("%0d clocks", HALF_PERIOD_CLOCKS + period_gap - previous_gap),
                     $sformatf("%0d", clock_index - pho1_fall_clock));
            ph1_rise_clock = clock_index;
        end

        // Phase 1 end
        if (ph1_fall) begin
            if (position < 0) begin
                if (armed_clocks != FIRST_PHASE1_CLOCKS)
                    fail("leaving reset", $sformatf("first PH1 fall %0d clocks after EN and READY", FIRST_PHASE1_CLOCKS),
                         $sformatf("%0d", armed_clocks));
                position = HALF_PERIOD_CLOCKS;
            end else if (position != HALF_PERIOD_CLOCKS)
                fail("PH1 fall", $sformatf("at count %0d", HALF_PERIOD_CLOCKS), $sformatf("count %0d", position));
            if (ph1_rise_clock >= 0 && clock_index - ph1_rise_clock != HALF_PERIOD_CLOCKS - period_gap)
                fail("PH1 width", $sformatf("%0d clocks", HALF_PERIOD_CLOCKS - period_gap),
                     $sformatf("%0d", clock_index - ph1_rise_clock));
        end

        // Phase 2 make edge and second gap
        if (ph2_rise) begin
            if (position >= 0) begin
                if (both_low != period_gap)
                    fail("second gap", $sformatf("%0d clocks with both phases low", period_gap),
                         $sformatf("%0d", both_low));
                if (period_gap >= 1 && period_gap <= 4) gaps_checked[period_gap]++;
                second_gap[index] = both_low;
            end
            if (pho1_rise_clock >= 0 && clock_index - pho1_rise_clock != HALF_PERIOD_CLOCKS)
                fail("PHO1 width", $sformatf("%0d clocks", HALF_PERIOD_CLOCKS),
                     $sformatf("%0d", clock_index - pho1_rise_clock));
            ph2_rise_clock = clock_index;
        end
        if (ph1 || ph2) both_low = 0;

        // Period end
        if (ph2_fall) begin
            if (position >= 0 && position != PERIOD_CLOCKS)
                fail("divide ratio", $sformatf("period of %0d clocks", PERIOD_CLOCKS), $sformatf("%0d", position));
            if (ph2_rise_clock >= 0 && clock_index - ph2_rise_clock != HALF_PERIOD_CLOCKS - period_gap)
                fail("PH2 width", $sformatf("%0d clocks", HALF_PERIOD_CLOCKS - period_gap),
                     $sformatf("%0d", clock_index - ph2_rise_clock));
            if (period_end_seen) begin
                chop_hz = 1.0e9 / (now - period_end_time);
                if (!(chop_hz >= CHOP_MIN_HZ && chop_hz <= CHOP_MAX_HZ))
                    fail("chopping frequency", "19.9 to 20.1 kHz", $sformatf("%0.1f Hz", chop_hz));
                periods_checked++;
            end
            period_end_seen = 1'b1;
            period_end_time = now;
            periods_seen++;
            period_number++;
            index = period_number % HISTORY;
            first_gap[index] = -1;
            second_gap[index] = -1;
            previous_gap = period_gap;
            period_gap = int'(dt_sampled) + 1;
            position = 0;
        end else if (position > PERIOD_CLOCKS) begin
            fail("divide ratio", $sformatf("PH2 fall within %0d clocks", PERIOD_CLOCKS), "none");
            position = -1;
        end

        // Output and feedback chopper phase
        if (pho1 != prev_pho1 && !ph1_rise && !ph2_rise)
            fail("PHO at make edges only", "no change",
                 $sformatf("PHO1 %b to %b at count %0d", prev_pho1, pho1, position));
        if (ph1_rise) begin
            make_edges_checked++;
            if (!(!prev_pho1 && pho1))
                fail("PHO at PH1 make edge", "PHO1 0 to 1", $sformatf("%b to %b", prev_pho1, pho1));
        end
        if (ph2_rise) begin
            make_edges_checked++;
            if (!(prev_pho1 && !pho1))
                fail("PHO at PH2 make edge", "PHO1 1 to 0", $sformatf("%b to %b", prev_pho1, pho1));
        end
        if (pho1 && !prev_pho1) pho1_rise_clock = clock_index;
        if (!pho1 && prev_pho1) pho1_fall_clock = clock_index;

        // PRESET and SETTLE sequence
        if (preset && !prev_preset)
            fail("PRESET", "off while running", "asserted again");
        if (settle && !prev_settle)
            fail("SETTLE", "off while running", "asserted again");

        if (!preset && prev_preset) begin
            preset_released = 1'b1;
            preset_release_period = periods_seen;
            preset_release_count = position;
            if (periods_seen != PRESET_PERIODS || position < 0 || position > period_gap)
                fail("PRESET release", $sformatf("after %0d periods, by count %0d", PRESET_PERIODS, period_gap),
                     $sformatf("after %0d periods at count %0d", periods_seen, position));
        end
        if (preset && !preset_late
                && (periods_seen > PRESET_PERIODS || (periods_seen == PRESET_PERIODS && position > period_gap))) begin
            preset_late = 1'b1;
            fail("PRESET release", $sformatf("after %0d periods, by count %0d", PRESET_PERIODS, period_gap),
                 $sformatf("still on after %0d periods at count %0d", periods_seen, position));
        end

        settle_at = SETTLE_COUNT + period_gap / 2;
        if (!settle && prev_settle) begin
            settle_released = 1'b1;
            settle_release_period = periods_seen;
            settle_release_count = position;
            if (periods_seen != SETTLE_PERIODS || position != settle_at)
                fail("SETTLE release", $sformatf("after %0d periods at count %0d", SETTLE_PERIODS, settle_at),
                     $sformatf("after %0d periods at count %0d", periods_seen, position));
            if (!ph1)
                fail("SETTLE release", "inside phase 1", "PH1 low");
            if (preset || !preset_released)
                fail("SETTLE release", "after PRESET release", "PRESET still on");
        end
        if (settle && !settle_late
                && (periods_seen > SETTLE_PERIODS || (periods_seen == SETTLE_PERIODS && position > settle_at))) begin
            settle_late = 1'b1;
            fail("SETTLE release", $sformatf("after %0d periods at count %0d", SETTLE_PERIODS, settle_at),
                 $sformatf("still on after %0d periods at count %0d", periods_seen, position));
        end
    endtask

    always @(negedge clk) begin
        if (!(en && ready) || armed_clocks <= SYNC_CLOCKS) begin
            check_parked(en && ready ? "while leaving reset" : "with EN or READY low");
            restart_sequence();
            if (armed_clocks == SYNC_CLOCKS) period_gap = int'(dt_sampled) + 1;
        end else
            check_running();
        prev_ph1 = ph1;
        prev_ph2 = ph2;
        prev_pho1 = pho1;
        prev_settle = settle;
        prev_preset = preset;
        ->sampled;
    end

    // Wait for monitor samples
    task automatic wait_samples(input int count);
        repeat (count) @(sampled);
    endtask

    task automatic wait_count(input int count);
        int limit;
        limit = 2 * PERIOD_CLOCKS;
        do begin
            @(sampled);
            limit--;
        end while (position != count && limit > 0);
        if (position != count)
            fail("bench", $sformatf("count %0d reached while running", count), "never");
    endtask

    task automatic wait_periods(input int count);
        int target;
        int limit;
        target = period_number + count;
        limit = (count + 1) * PERIOD_CLOCKS;
        while (period_number < target && limit > 0) begin
            @(sampled);
            limit--;
        end
        if (period_number < target)
            fail("bench", $sformatf("%0d more periods", count), $sformatf("%0d", count - (target - period_number)));
    endtask

    task automatic wait_settled(input string name);
        int limit;
        limit = SEQUENCE_CLOCK_LIMIT;
        while (!settle_released && limit > 0) begin
            @(sampled);
            limit--;
        end
        if (!settle_released)
            fail({"sequence ", name}, $sformatf("SETTLE released within %0d clocks", SEQUENCE_CLOCK_LIMIT), "still on");
        else
            $display("%t  sequence %s DT %0d: PRESET released after %0d periods at count %0d, SETTLE after %0d at count %0d (%0d failures so far)",
                     $realtime, name, dt, preset_release_period, preset_release_count,
                     settle_release_period, settle_release_count, failures);
    endtask

    // Drive a change a quarter clock ahead of the next rising edge
    task automatic quarter_clock();
        #(HALF_CLOCK_NS / 2.0);
    endtask

    // Start from reset
    task automatic start_from_reset();
        en = 1'b0;
        ready = 1'b0;
        dt = 2'd1;
        wait_samples(8);
        quarter_clock();
        en = 1'b1;
        wait_samples(8);
        quarter_clock();
        ready = 1'b1;
        $display("%t  reset: parked with EN or READY low for 16 clocks (%0d failures so far)", $realtime, failures);
        wait_settled("after reset");
        $display("%t  divide ratio: %0d periods of %0d clocks checked, %0.2f Hz (%0d failures so far)",
                 $realtime, periods_checked, PERIOD_CLOCKS, chop_hz, failures);
        if (periods_checked < SETTLE_PERIODS - 1)
            fail("divide ratio", $sformatf("at least %0d periods checked", SETTLE_PERIODS - 1),
                 $sformatf("%0d", periods_checked));
    endtask

    // Measure the model gain by correlation
    task automatic measure_gain();
        real in_phase;
        real quadrature;
        real angle;
        real amplitude;
        real gain_db;
        int samples;

        repeat (SETTLING_SIGNAL_PERIODS * SIGNAL_CLOCKS) @(posedge clk);
        in_phase = 0.0;
        quadrature = 0.0;
        samples = MEASURE_SIGNAL_PERIODS * SIGNAL_CLOCKS * 2;
        repeat (samples) begin
            @(posedge clk or negedge clk);
            #(HALF_CLOCK_NS / 2.0);
            angle = 2.0 * PI * SIGNAL_HZ * $realtime * 1.0e-9;
            in_phase += vout * $sin(angle);
            quadrature += vout * $cos(angle);
        end
        amplitude = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / samples;
        gain_db = 20.0 * $log10(amplitude / SIGNAL_AMPLITUDE);
        if (!(gain_db >= GAIN_MIN_DB && gain_db <= GAIN_MAX_DB))
            fail("model gain", $sformatf("%0.1f to %0.1f dB", GAIN_MIN_DB, GAIN_MAX_DB), $sformatf("%0.3f dB", gain_db));
        $display("%t  model gain: %0.3f dB at 500 Hz over %0d periods, %0.4f mV amplitude out (%0d failures so far)",
                 $realtime, gain_db, MEASURE_SIGNAL_PERIODS, amplitude * 1.0e3, failures);
    endtask

    // Check the gap at every DT
    task automatic check_every_gap();
        int gaps_before;
        int index;
        for (int value = 0; value < 4; value++) begin
            wait_count(20);
            quarter_clock();
            dt = value[1:0];
            wait_periods(1);
            gaps_before = gaps_checked[value + 1];
            wait_periods(3);
            index = (period_number - 1) % HISTORY;
            if (gaps_checked[value + 1] - gaps_before != 6)
                fail($sformatf("gaps at DT %0d", value), "6 gaps measured", $sformatf("%0d", gaps_checked[value + 1] - gaps_before));
            $display("%t  gap DT %0d: %0d gaps measured, last period %0d and %0d clocks (%0d failures so far)",
                     $realtime, value, gaps_checked[value + 1] - gaps_before, first_gap[index], second_gap[index], failures);
        end
    endtask

    // Change DT while running
    task automatic change_gap(input int count, input logic [1:0] value);
        int old_gap;
        int new_gap;
        int changed;
        int next;
        wait_count(count);
        old_gap = period_gap;
        new_gap = int'(value) + 1;
        changed = period_number % HISTORY;
        next = (period_number + 1) % HISTORY;
        quarter_clock();
        dt = value;
        wait_periods(2);
        if (count < HALF_PERIOD_CLOCKS + old_gap && second_gap[changed] != old_gap)
            fail($sformatf("DT change at count %0d", count), $sformatf("second gap %0d in that period", old_gap),
                 $sformatf("%0d", second_gap[changed]));
        if (first_gap[next] != new_gap || second_gap[next] != new_gap)
            fail($sformatf("DT change at count %0d", count), $sformatf("gaps %0d and %0d in the next period", new_gap, new_gap),
                 $sformatf("%0d and %0d", first_gap[next], second_gap[next]));
        $display("%t  DT change at count %0d: gap %0d, then %0d and %0d in the next period (%0d failures so far)",
                 $realtime, count, old_gap, first_gap[next], second_gap[next], failures);
    endtask

    task automatic drive_arm(input bit use_ready, input logic level);
        if (use_ready) ready = level;
        else en = level;
    endtask

    // Drop EN or READY while running and restart
    task automatic toggle_arm(input bit use_ready, input logic [1:0] value);
        string name;
        name = use_ready ? "READY" : "EN";
        wait_count(80);
        if ({p1n, p2, po1n, settlen, presetn} !== 5'b11111)
            fail({name, " drop"}, "p1n p2 po1n settlen presetn 11111 at count 80", outputs_text());
        quarter_clock();
        drive_arm(use_ready, 1'b0);
        #1;
        check_parked({name, " just dropped"});
        wait_samples(4);
        dt = value;
        wait_samples(4);
        quarter_clock();
        drive_arm(use_ready, 1'b1);
        $display("%t  %s low at count 80: parked at once and for 8 clocks (%0d failures so far)", $realtime, name, failures);
        wait_settled({"after ", name});
    endtask

    // Stop a hung bench after a fixed count of clocks
    initial begin
        repeat (BENCH_CLOCK_LIMIT) @(posedge clk);
        fail("bench", $sformatf("finished within %0d clocks", BENCH_CLOCK_LIMIT), "still running");
        finish_bench();
    end

    initial begin
        $timeformat(-9, 1, " ns", 12);
        for (int i = 0; i < HISTORY; i++) begin
            first_gap[i] = -1;
            second_gap[i] = -1;
        end
        for (int g = 1; g <= 4; g++) gaps_checked[g] = 0;

        start_from_reset();
        measure_gain();
        check_every_gap();

        change_gap(65, 2'd0);
        change_gap(30, 2'd2);
        change_gap(100, 2'd1);
        change_gap(127, 2'd3);

        toggle_arm(1'b0, 2'd0);
        toggle_arm(1'b0, 2'd3);
        toggle_arm(1'b1, 2'd2);

        $display("%t  make edges checked: %0d, periods checked: %0d", $realtime, make_edges_checked, periods_checked);
        finish_bench();
    end

endmodule
