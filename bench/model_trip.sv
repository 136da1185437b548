module model_trip;

    real        vdd = 0.0;
    real        temp = 27.0;
    logic [3:0] code = 4'd0;
    logic       rstn;

    dewtrip dut (
        .vdd   (vdd),
        .temp  (temp),
        .code0 (code[0]),
        .code1 (code[1]),
        .code2 (code[2]),
        .code3 (code[3]),
        .rstn  (rstn)
    );

    // supply law of the transistor benches
    localparam real RAMP = 1e-3;
    localparam real RATE = 100.0;
    localparam real TURN = 50e-6;
    localparam real BELOW = 0.1;

    // a sweep step of 0.1 us moves VDD by 0.01 mV, which bounds the error of each crossing
    localparam real SWEEP_STEP = 0.1e-6;
    localparam real RAMP_STEP = 1e-6;

    function automatic real real_arg(input string name);
        string text, rest;
        real value;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "model_trip: no +%s= given", name);
        rest = "";
        if ($sscanf(text, "%f %s", value, rest) != 1 || value - value != 0.0)
            $fatal(1, "model_trip: +%s=%s is not a number", name, text);
        return value;
    endfunction

    // comma-separated codes, each 0 to 15
    int codes [$];

    task automatic read_codes;
        string text, piece, rest;
        int value, start;
        if (!$value$plusargs("codes=%s", text))
            $fatal(1, "model_trip: no +codes= given");
        start = 0;
        for (int index = 0; index <= text.len(); index++) begin
            if (index == text.len() || text.substr(index, index) == ",") begin
                piece = text.substr(start, index - 1);
                rest = "";
                if ($sscanf(piece, "%d %s", value, rest) != 1 || value < 0 || value > 15)
                    $fatal(1, "model_trip: code '%s' in +codes=%s is not an integer from 0 to 15", piece, text);
                codes.push_back(value);
                start = index + 1;
            end
        end
    endtask

    // straight piece from the present level, in equal steps
    task automatic move(input real target, input real seconds, input real interval);
        real from;
        int steps;
        from = vdd;
        steps = $rtoi($ceil(seconds / interval));
        if (steps < 1)
            steps = 1;
        for (int index = 1; index <= steps; index++) begin
            #(seconds / steps * 1s);
            vdd = from + (target - from) * index / steps;
        end
    endtask

    // crossings
    bit  armed = 1'b0, rose, fell;
    real rising, falling;

    always @(posedge rstn)
        if (armed && !rose) begin
            rose = 1'b1;
            rising = vdd;
        end

    always @(negedge rstn)
        if (armed && rose && !fell) begin
            fell = 1'b1;
            falling = vdd;
        end

    real low, high, hold;
    bit  edges;

    initial begin
        #0;
        wait (dut.loaded);
        read_codes();
        temp = real_arg("temp");
        low = real_arg("low");
        high = real_arg("high");
        hold = real_arg("hold");
        edges = $test$plusargs("edges");
        if (low >= high)
            $fatal(1, "model_trip: the window's foot %g V is not below its top %g V", low, high);
        if (hold < 0.0)
            $fatal(1, "model_trip: negative hold %g s", hold);

        foreach (codes[index]) begin
            code = codes[index];
            if (rstn !== 1'b0 || dut.settled)
                $fatal(1, "model_trip: code %0d: the model is not in reset at 0 V", code);

            move(low, RAMP, RAMP_STEP);
            #(hold * 1s);
            if (rstn !== 1'b0)
                $fatal(1, "model_trip: code %0d: RSTN is high at the window's foot %g V, below which the trip lies", code, low);
            if (!dut.gfok)
                $fatal(1, "model_trip: code %0d: the window's foot %g V lies below the detector's rise", code, low);
            if (!dut.settled)
                $fatal(1, "model_trip: code %0d: the settled flag is still low after the hold of %g s", code, hold);

            rose = 1'b0;
            fell = 1'b0;
            armed = 1'b1;
            move(high, (high - low) / RATE, SWEEP_STEP);
            #(TURN * 1s);
            move(low - BELOW, (high - low + BELOW) / RATE, SWEEP_STEP);
            armed = 1'b0;
            if (!rose)
                $fatal(1, "model_trip: code %0d: RSTN never rose between %g and %g V", code, low, high);
            if (!fell)
                $fatal(1, "model_trip: code %0d: RSTN rose at %.6g V but never fell on the way down to %g V", code, rising, low - BELOW);

            if (edges) begin
                $display("model_rise_c%0d = %.6g", code, rising);
                $display("model_fall_c%0d = %.6g", code, falling);
            end
            $display("model_trip_c%0d = %.6g", code, (rising + falling) / 2.0);

            // power off for the next code
            move(0.0, RAMP, RAMP_STEP);
            #((RAMP + dut.delay_fall) * 1s);
        end
        $finish(0);
    end

endmodule
