module logic_tb;

    real        vdd = 0.0;
    real        temp = 27.0;
    logic [3:0] tie = 4'd8;
    bit         pins_unknown = 1'b0;
    logic [3:0] code;
    logic       rstn;

    // tied pins follow VDD through 10 kOhm and read 0 while VDD is 0 V
    assign code = pins_unknown ? 4'bxxxx : vdd > 0.0 ? tie : 4'b0000;

    dewtrip dut (
        .vdd   (vdd),
        .temp  (temp),
        .code0 (code[0]),
        .code1 (code[1]),
        .code2 (code[2]),
        .code3 (code[3]),
        .rstn  (rstn)
    );

    localparam real TOP = 1.98;
    localparam real SWEEP_RATE = 100.0;
    localparam real FALL_RATE = 1e5;
    localparam real RECOVER_RATE = 1e3;
    localparam real SWEEP_STEP = 0.1e-6;
    localparam real MARGIN = 1e-11;

    // failures
    int    failures = 0;
    int    unknowns = 0;
    string case_name = "start";

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s: %s", case_name, message);
    endtask

    function automatic real now();
        return $realtime / 1s;
    endfunction

    // expected figures from the model's coefficients
    function automatic real quadratic(input real c0, input real c1, input real c2, input real celsius);
        return c0 + c1 * (celsius - 27.0) + c2 * (celsius - 27.0) ** 2;
    endfunction

    function automatic real expected_trip(input int k, input real celsius);
        real vrefbuf, dup, lift, divider, offset, slope, bow, excess, gain;
        vrefbuf = quadratic(dut.vref_c0, dut.vref_c1, dut.vref_c2, celsius)
                + quadratic(dut.buffer_c0, dut.buffer_c1, dut.buffer_c2, celsius);
        dup = dut.column_gain * dut.ratio[k] * vrefbuf + quadratic(dut.column_c0, dut.column_c1, dut.column_c2, celsius);
        lift = quadratic(dut.lift_c0, dut.lift_c1, dut.lift_c2, celsius);
        divider = quadratic(dut.divider_c0, dut.divider_c1, dut.divider_c2, celsius);
        offset = quadratic(dut.offset_c0, dut.offset_c1, dut.offset_c2, celsius);
        slope = quadratic(dut.slope_c0, dut.slope_c1, dut.slope_c2, celsius);
        bow = quadratic(dut.bow_c0, dut.bow_c1, dut.bow_c2, celsius);

        // divider * (level + x) = dup + lift + offset + slope x + bow x^2, the root near the line's
        excess = dup + lift + offset - divider * dut.level;
        gain = divider - slope;
        return dut.level + 2.0 * excess / (gain + $sqrt(gain * gain - 4.0 * bow * excess));
    endfunction

    function automatic real expected_settle(input real celsius);
        return dut.settle_27 * $exp((27.0 - celsius) / dut.settle_kelvin);
    endfunction

    function automatic real release_time(input real trip_passed, input real detector_passed, input real celsius);
        real by_trip, by_settle;
        by_trip = trip_passed + dut.delay_rise;
        by_settle = detector_passed + expected_settle(celsius);
        return by_trip > by_settle ? by_trip : by_settle;
    endfunction

    // supply pieces
    real piece_start, piece_end, piece_from, piece_to, piece_step;

    task automatic move(input real target, input real seconds, input real interval);
        int steps;
        piece_start = now();
        piece_from = vdd;
        piece_to = target;
        steps = $rtoi($ceil(seconds / interval));
        if (steps < 1)
            steps = 1;
        piece_step = seconds / steps;
        piece_end = piece_start + seconds;
        for (int index = 1; index <= steps; index++) begin
            #((piece_start + index * piece_step - now()) * 1s);
            vdd = piece_from + (target - piece_from) * index / steps;
        end
    endtask

    task automatic slew(input real target, input real rate, input real interval);
        move(target, (target > vdd ? target - vdd : vdd - target) / rate, interval);
    endtask

    task automatic wait_for(input real seconds);
        #(seconds * 1s);
    endtask

    // time at which the last piece passed a level
    function automatic real crossing(input real level);
        return piece_start + (level - piece_from) / (piece_to - piece_from) * (piece_end - piece_start);
    endfunction

    // RSTN edges of the present case
    real edge_time [$];
    real edge_vdd [$];
    bit  edge_value [$];
    int  settled_falls = 0;

    always @(rstn) begin
        edge_time.push_back(now());
        edge_vdd.push_back(vdd);
        edge_value.push_back(rstn === 1'b1);
    end

    always @(negedge dut.settled)
        settled_falls++;

    task automatic begin_case(input string name);
        case_name = name;
        edge_time.delete();
        edge_vdd.delete();
        edge_value.delete();
        settled_falls = 0;
    endtask

    // edge number index must have the value and fall within one step of the expected time
    task automatic check_edge(input int index, input bit value, input real expected, input real step);
        string what;
        what = value ? "rise" : "fall";
        if (edge_time.size() <= index)
            fail($sformatf("no RSTN %s, expected at %.9f s", what, expected));
        else if (edge_value[index] != value)
            fail($sformatf("RSTN edge %0d is not a %s (at %.9f s)", index, what, edge_time[index]));
        else if (edge_time[index] < expected - MARGIN || edge_time[index] > expected + step + MARGIN)
            fail($sformatf("RSTN %s at %.9f s, expected %.9f to %.9f s", what, edge_time[index], expected, expected + step));
    endtask

    task automatic check_edge_count(input int count);
        if (edge_time.size() != count)
            fail($sformatf("RSTN changed %0d times, expected %0d", edge_time.size(), count));
    endtask

    task automatic check_rstn(input bit value, input string when);
        if (rstn !== value)
            fail($sformatf("RSTN is %b %s, expected %b", rstn, when, value));
    endtask

    // unknowns on the outputs
    // each output is tested on its own because Icarus misreads $isunknown of a concatenation
    bit reset_test = 1'b0;

    task automatic check_unknowns(input string when);
        string seen;
        if ($isunknown(rstn) || $isunknown(dut.decoder.sel) || $isunknown(dut.decoder.sel_b)) begin
            seen = $sformatf("%s at %.9f s, rstn %b sel %b sel_b %b", when, now(), rstn, dut.decoder.sel, dut.decoder.sel_b);
            if (reset_test) begin
                unknowns++;
                $display("UNKNOWN %s: %s", case_name, seen);
            end else
                fail({"unknown output ", seen});
        end
    endtask

    // the watch opens after the time-0 check because changes inside time 0 are the simulator's start-up
    bit watching = 1'b0;

    initial begin
        #0;
        check_unknowns("time 0");
        watching = 1'b1;
    end

    always @(rstn, dut.decoder.sel, dut.decoder.sel_b)
        if (watching)
            check_unknowns("change");

    // selects while the supply is down
    task automatic check_selects_low(input string when);
        if (dut.decoder.sel !== 16'h0000 || dut.decoder.sel_b !== 16'hffff)
            fail($sformatf("%s: sel %b sel_b %b, expected every select off", when, dut.decoder.sel, dut.decoder.sel_b));
    endtask

    // power off until the settled flag has cleared
    task automatic power_off;
        slew(0.0, FALL_RATE, 10e-9);
        wait_for(dut.delay_fall + 100e-6);
        if (rstn !== 1'b0 || dut.settled)
            fail("the model is not back in reset at 0 V");
    endtask

    // power-up on a ramp from 0 V to TOP, release at the later of trip plus delay and detector plus settle
    task automatic power_up(input string name, input int code_value, input real ramp, input real celsius);
        real trip, top, step, expected;
        begin_case(name);
        temp = celsius;
        tie = code_value;
        power_off();
        begin_case(name);
        trip = expected_trip(code_value, celsius);
        top = trip + 0.1 > TOP ? trip + 0.1 : TOP;
        step = ramp / 20000;
        move(top, ramp, step);
        expected = release_time(crossing(trip), crossing(dut.detector_rise), celsius);
        wait_for(expected - now() > 0.0 ? expected - now() + 1e-3 : 1e-3);
        check_edge(0, 1'b1, expected, step);
        check_edge_count(1);
        check_rstn(1'b1, "after the release");
    endtask

    // sweeps of every code at 0.1 mV/us
    real measured [0:15];

    task automatic sweep_codes;
        real trip, foot, high, rise_level, fall_level, pause, rise_expected;
        pause = (dut.delay_rise > dut.delay_fall ? dut.delay_rise : dut.delay_fall) + 10e-6;
        begin_case("trip");
        temp = 27.0;
        tie = 4'd0;
        power_off();
        move(expected_trip(0, 27.0) - 0.03, 1e-3, 1e-6);
        wait_for(expected_settle(27.0) + 1e-3);
        for (int k = 0; k < 16; k++) begin
            begin_case($sformatf("trip_c%0d", k));
            trip = expected_trip(k, 27.0);
            foot = trip - 0.03;
            high = trip + 0.03;
            if (foot < dut.detector_rise + 0.005)
                foot = dut.detector_rise + 0.005;
            tie = k;
            slew(foot, RECOVER_RATE, 1e-6);
            wait_for(pause);
            check_rstn(1'b0, "at the sweep's foot");
            begin_case($sformatf("trip_c%0d", k));
            if (!dut.settled)
                fail("the settled flag is low before the sweep");
            slew(high, SWEEP_RATE, SWEEP_STEP);
            rise_expected = crossing(trip) + dut.delay_rise;
            wait_for(50e-6);
            slew(foot, SWEEP_RATE, SWEEP_STEP);
            wait_for(pause);
            check_edge(0, 1'b1, rise_expected, SWEEP_STEP);
            check_edge(1, 1'b0, crossing(trip) + dut.delay_fall, SWEEP_STEP);
            check_edge_count(2);
            if (edge_time.size() == 2) begin
                rise_level = edge_vdd[0] - SWEEP_RATE * dut.delay_rise;
                fall_level = edge_vdd[1] + SWEEP_RATE * dut.delay_fall;
                measured[k] = (rise_level + fall_level) / 2.0;
                if (measured[k] - trip > 1e-4 || trip - measured[k] > 1e-4)
                    fail($sformatf("trip %.6f V, expected %.6f V", measured[k], trip));
                if (k > 0 && measured[k] <= measured[k - 1])
                    fail($sformatf("trip %.6f V is not above code %0d's %.6f V", measured[k], k - 1, measured[k - 1]));
            end
        end
    endtask

    // main bench
    task automatic run_logic;
        real trip, top, bottom, level, pause, hold, expected;

        // decoder, supply down and up
        begin_case("decoder_down");
        for (int k = 0; k < 16; k++) begin
            tie = k;
            vdd = 0.0;
            wait_for(1e-9);
            check_selects_low($sformatf("code %0d at 0 V", k));
            vdd = 0.5 * dut.detector_fall;
            wait_for(1e-9);
            check_selects_low($sformatf("code %0d at %.3f V", k, vdd));
        end

        begin_case("decoder_up");
        vdd = TOP;
        for (int k = 0; k < 16; k++) begin
            tie = k;
            wait_for(1e-9);
            if (dut.decoder.sel !== 16'b1 << k)
                fail($sformatf("code %0d gives sel %b", k, dut.decoder.sel));
            if (dut.decoder.sel_b !== ~(16'b1 << k))
                fail($sformatf("code %0d gives sel_b %b", k, dut.decoder.sel_b));
        end

        // trip of every code
        sweep_codes();

        // power-up
        power_up("powerup_slow", 8, 100e-3, 27.0);
        power_up("powerup_1ms", 8, 1e-3, 27.0);
        power_up("powerup_fast", 8, 10e-6, 27.0);
        power_up("powerup_fast_cold", 8, 10e-6, 0.0);
        power_up("powerup_fast_hot", 8, 10e-6, 70.0);
        power_up("powerup_low_code", 0, 1e-3, 27.0);
        power_up("powerup_high_code", 15, 1e-3, 27.0);

        // brown-out and recovery
        temp = 27.0;
        tie = 4'd8;
        trip = expected_trip(8, 27.0);
        top = trip + 0.15 > 1.8 ? trip + 0.15 : 1.8;
        bottom = trip - 0.1 > dut.detector_rise + 0.01 ? trip - 0.1 : dut.detector_rise + 0.01;
        pause = (dut.delay_rise > dut.delay_fall ? dut.delay_rise : dut.delay_fall) + 10e-6;
        hold = 2.0 * dut.delay_fall > 1e-3 ? 2.0 * dut.delay_fall : 1e-3;

        begin_case("brownout");
        slew(top, RECOVER_RATE, 1e-6);
        wait_for(pause);
        check_rstn(1'b1, "before the fall");
        begin_case("brownout");
        slew(bottom, FALL_RATE, 10e-9);
        expected = crossing(trip) + dut.delay_fall;
        wait_for(hold);
        check_edge(0, 1'b0, expected, 10e-9);
        slew(top, RECOVER_RATE, 1e-6);
        wait_for(pause);
        check_edge(1, 1'b1, crossing(trip) + dut.delay_rise, 1e-6);
        check_edge_count(2);
        if (settled_falls != 0)
            fail("the settled flag fell above the detector level");

        // reversals shorter than the response delay never reach RSTN
        begin_case("dip_short");
        if (dut.delay_fall <= 0.0)
            fail("delay_fall is zero, so a short dip cannot be told from a long one");
        vdd = trip - 0.05;
        wait_for(0.5 * dut.delay_fall);
        vdd = top;
        wait_for(pause);
        check_edge_count(0);
        check_rstn(1'b1, "after a dip shorter than delay_fall");

        begin_case("bump_short");
        slew(trip - 0.05, FALL_RATE, 10e-9);
        wait_for(pause);
        begin_case("bump_short");
        if (dut.delay_rise <= 0.0)
            fail("delay_rise is zero, so a short bump cannot be told from a long one");
        vdd = top;
        wait_for(0.5 * dut.delay_rise);
        vdd = trip - 0.05;
        wait_for(pause);
        check_edge_count(0);
        check_rstn(1'b0, "after a bump shorter than delay_rise");
        slew(top, RECOVER_RATE, 1e-6);
        wait_for(pause);

        // dropout below the detector re-arms the settled flag
        begin_case("dropout");
        check_rstn(1'b1, "before the dropout");
        slew(0.5, FALL_RATE, 10e-9);
        expected = crossing(trip) + dut.delay_fall;
        wait_for(hold);
        check_edge(0, 1'b0, expected, 10e-9);
        if (dut.settled)
            fail("the settled flag is still high at 0.5 V");
        move(top, 1e-3, 1e-6);
        expected = release_time(crossing(trip), crossing(dut.detector_rise), 27.0);
        wait_for(expected - now() + pause);
        check_edge(1, 1'b1, expected, 1e-6);
        check_edge_count(2);
        if (settled_falls != 1)
            fail($sformatf("the settled flag fell %0d times, expected once", settled_falls));

        // sag into the detector's hysteresis keeps the settled flag
        begin_case("sag_hysteresis");
        slew(0.5 * (dut.detector_rise + dut.detector_fall), FALL_RATE, 10e-9);
        expected = crossing(trip) + dut.delay_fall;
        wait_for(hold);
        check_edge(0, 1'b0, expected, 10e-9);
        move(top, 1e-3, 1e-6);
        wait_for(pause);
        check_edge(1, 1'b1, crossing(trip) + dut.delay_rise, 1e-6);
        check_edge_count(2);
        if (settled_falls != 0)
            fail("the settled flag fell inside the detector's hysteresis");

        // code change with VDD held between the trips of codes 8 and 9
        begin_case("code_change");
        level = 0.5 * (expected_trip(8, 27.0) + expected_trip(9, 27.0));
        slew(level, RECOVER_RATE, 1e-6);
        wait_for(pause);
        check_rstn(1'b1, "at code 8 above its trip");
        begin_case("code_change");
        tie = 9;
        expected = now() + dut.delay_fall;
        wait_for(pause);
        check_edge(0, 1'b0, expected, 0.0);
        tie = 8;
        expected = now() + dut.delay_rise;
        wait_for(pause);
        check_edge(1, 1'b1, expected, 0.0);

        // codes whose trips both lie below VDD
        tie = 0;
        wait_for(pause);
        tie = 8;
        wait_for(pause);
        check_edge_count(2);

        tie = 15;
        expected = now() + dut.delay_fall;
        wait_for(pause);
        check_edge(2, 1'b0, expected, 0.0);
        tie = 8;
        expected = now() + dut.delay_rise;
        wait_for(pause);
        check_edge(3, 1'b1, expected, 0.0);
        check_edge_count(4);
        if (settled_falls != 0)
            fail("the settled flag fell on a code change");
    endtask

    // power-up reset test
    task automatic run_reset;
        real trip;

        // pins that follow VDD from 0 V
        begin_case("reset_pins_follow");
        temp = 27.0;
        tie = 4'd8;
        trip = expected_trip(8, 27.0);
        check_rstn(1'b0, "at time 0");
        check_selects_low("at time 0");
        move(TOP, 1e-3, 1e-6);
        wait_for(expected_settle(27.0) + 1e-3);
        check_edge(0, 1'b1, release_time(crossing(trip), crossing(dut.detector_rise), 27.0), 1e-6);
        check_edge_count(1);
        power_off();

        // pins unknown until VDD passes detector_fall, below the enable
        begin_case("reset_pins_unknown");
        pins_unknown = 1'b1;
        wait_for(1e-9);
        while (vdd < dut.detector_fall) begin
            check_selects_low($sformatf("pins unknown at %.3f V", vdd));
            check_rstn(1'b0, $sformatf("with the pins unknown at %.3f V", vdd));
            move(vdd + 1e-3, 0.5e-6, 0.5e-6);
        end
        check_edge_count(0);
        pins_unknown = 1'b0;
        move(TOP, 1e-3, 1e-6);
        wait_for(expected_settle(27.0) + 1e-3);
        check_rstn(1'b1, "once the pins are known and the supply is up");
        check_edge_count(1);
        power_off();
    endtask

    initial
        reset_test = $test$plusargs("reset");

    initial begin
        #0;
        wait (dut.loaded);
        if (reset_test) begin
            run_reset();
            $display("failures = %0d", failures);
            $display("reset_unknowns = %0d", unknowns);
        end else begin
            run_logic();
            $display("failures = %0d", failures);
        end
        $finish(0);
    end

endmodule
