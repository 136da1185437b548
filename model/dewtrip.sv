module dewtrip #(
    parameter string PARAMS = ""
) (
    input  real  vdd,
    input  real  temp,
    input  logic code0,
    input  logic code1,
    input  logic code2,
    input  logic code3,
    output logic rstn
);

    // coefficients
    real vref_c0, vref_c1, vref_c2;
    real buffer_c0, buffer_c1, buffer_c2;
    real ratio [0:15];
    real column_gain, column_c0, column_c1, column_c2;
    real lift_c0, lift_c1, lift_c2;
    real slope_c0, slope_c1, slope_c2;
    real bow_c0, bow_c1, bow_c2;
    real level;
    real divider_c0, divider_c1, divider_c2;
    real offset_c0, offset_c1, offset_c2;
    real delay_rise, delay_fall;
    real detector_rise, detector_fall;
    real settle_27, settle_kelvin;

    // parameter file
    string path;
    string entry_name [$];
    real   entry_value [$];
    int    entry_line [$];
    bit    entry_used [$];
    bit    loaded = 1'b0;

    // one finite number and nothing after it (1e400 reads as inf)
    function automatic bit is_number(input string text);
        string rest;
        real value;
        rest = "";
        if ($sscanf(text, "%f %s", value, rest) != 1)
            return 1'b0;
        return value - value == 0.0;
    endfunction

    function automatic real take(input string name);
        foreach (entry_name[index]) begin
            if (entry_name[index] == name) begin
                entry_used[index] = 1'b1;
                return entry_value[index];
            end
        end
        $fatal(1, "dewtrip: %s gives no value for %s", path, name);
    endfunction

    task automatic read_params;
        int handle, count, number;
        string line, name, text, rest;

        path = PARAMS;
        void'($value$plusargs("params=%s", path));
        if (path == "")
            $fatal(1, "dewtrip: no parameter file, give +params=PATH or the PARAMS parameter");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "dewtrip: cannot read the parameter file %s", path);

        number = 0;
        while ($fgets(line, handle)) begin
            number++;
            name = "";
            text = "";
            rest = "";
            count = $sscanf(line, "%s %s %s", name, text, rest);
            if (count <= 0 || name.substr(0, 0) == "#")
                continue;
            if (count != 2)
                $fatal(1, "dewtrip: %s line %0d is not a name and a value: %s", path, number, line);
            if (!is_number(text))
                $fatal(1, "dewtrip: %s line %0d: %s is '%s', not a number", path, number, name, text);
            foreach (entry_name[index])
                if (entry_name[index] == name)
                    $fatal(1, "dewtrip: %s line %0d repeats %s from line %0d", path, number, name, entry_line[index]);
            entry_name.push_back(name);
            entry_value.push_back(text.atoreal());
            entry_line.push_back(number);
            entry_used.push_back(1'b0);
        end
        $fclose(handle);

        vref_c0 = take("vref_c0");
        vref_c1 = take("vref_c1");
        vref_c2 = take("vref_c2");
        buffer_c0 = take("buffer_c0");
        buffer_c1 = take("buffer_c1");
        buffer_c2 = take("buffer_c2");
        for (int k = 0; k < 16; k++)
            ratio[k] = take($sformatf("ratio%0d", k));
        column_gain = take("column_gain");
        column_c0 = take("column_c0");
        column_c1 = take("column_c1");
        column_c2 = take("column_c2");
        lift_c0 = take("lift_c0");
        lift_c1 = take("lift_c1");
        lift_c2 = take("lift_c2");
        slope_c0 = take("slope_c0");
        slope_c1 = take("slope_c1");
        slope_c2 = take("slope_c2");
        bow_c0 = take("bow_c0");
        bow_c1 = take("bow_c1");
        bow_c2 = take("bow_c2");
        level = take("level");
        divider_c0 = take("divider_c0");
        divider_c1 = take("divider_c1");
        divider_c2 = take("divider_c2");
        offset_c0 = take("offset_c0");
        offset_c1 = take("offset_c1");
        offset_c2 = take("offset_c2");
        delay_rise = take("delay_rise");
        delay_fall = take("delay_fall");
        detector_rise = take("detector_rise");
        detector_fall = take("detector_fall");
        settle_27 = take("settle_27");
        settle_kelvin = take("settle_kelvin");

        foreach (entry_name[index])
            if (!entry_used[index])
                $fatal(1, "dewtrip: %s line %0d: unknown name %s", path, entry_line[index], entry_name[index]);

        // delays and thresholds that the timing below cannot run on
        if (delay_rise < 0.0 || delay_fall < 0.0 || settle_27 < 0.0)
            $fatal(1, "dewtrip: %s gives a negative delay or settle time", path);
        if (settle_kelvin <= 0.0)
            $fatal(1, "dewtrip: %s gives settle_kelvin %g, which must be positive", path, settle_kelvin);
        if (detector_fall > detector_rise)
            $fatal(1, "dewtrip: %s puts detector_fall above detector_rise", path);
    endtask

    // delays are written in seconds through 1s, which rounds to the time precision
    initial begin
        if (1ps == 0.0)
            $fatal(1, "dewtrip: the time precision is coarser than 1 ps, compile with +timescale+1ns/1ps (model/dewtrip.f)");
        read_params();
        loaded = 1'b1;
    end

    // supply sense
    bit supply_high, supply_low;

    assign supply_high = loaded && vdd >= detector_rise;
    assign supply_low = !loaded || vdd < detector_fall;

    // tap select
    logic [3:0]  code;
    logic        vdd_on;
    logic [15:0] sel, sel_b;
    int          selected;

    assign code = {code3, code2, code1, code0};
    assign vdd_on = supply_high;

    dewtrip_decoder decoder (
        .vdd_on (vdd_on),
        .code   (code),
        .sel    (sel),
        .sel_b  (sel_b)
    );

    // a select that is not exactly one-hot connects no tap
    always_comb begin
        selected = -1;
        for (int k = 0; k < 16; k++)
            if (sel === 16'b1 << k)
                selected = k;
    end

    // signal path
    real dT, vref, vrefbuf, ratio_selected, tap, dup, lift, slope, bow, vsel, divider, vdiv, offset;
    bit  above;

    // the ratio is picked outside the path below because Icarus warns on @* over an array
    always @(selected, loaded)
        ratio_selected = selected >= 0 ? ratio[selected] : 0.0;

    always @* begin
        dT = temp - 27.0;
        vref = vref_c0 + vref_c1 * dT + vref_c2 * dT * dT;
        vrefbuf = vref + buffer_c0 + buffer_c1 * dT + buffer_c2 * dT * dT;
        tap = ratio_selected * vrefbuf;
        dup = column_gain * tap + column_c0 + column_c1 * dT + column_c2 * dT * dT;
        lift = lift_c0 + lift_c1 * dT + lift_c2 * dT * dT;
        slope = slope_c0 + slope_c1 * dT + slope_c2 * dT * dT;
        bow = bow_c0 + bow_c1 * dT + bow_c2 * dT * dT;
        vsel = dup + lift + slope * (vdd - level) + bow * (vdd - level) * (vdd - level);
        divider = divider_c0 + divider_c1 * dT + divider_c2 * dT * dT;
        vdiv = vdd * divider;
        offset = offset_c0 + offset_c1 * dT + offset_c2 * dT * dT;
        above = loaded && selected >= 0 && vdiv - vsel > offset;
    end

    // comparator response, dropping a decision that reverses before its delay has run
    bit cmp = 1'b0;

    always begin
        wait (above != cmp);
        fork
            #((above ? delay_rise : delay_fall) * 1s) cmp = above;
            @(above);
        join_any
        disable fork;
    end

    // supply detector
    bit gfok = 1'b0;

    always begin
        wait (gfok ? supply_low : supply_high);
        if (!gfok)
            gfok = 1'b1;
        else begin
            fork
                #(delay_fall * 1s) gfok = 1'b0;
                @(supply_low);
            join_any
            disable fork;
        end
    end

    // settled flag
    bit settled = 1'b0;

    function automatic real settle_time(input real celsius);
        return settle_27 * $exp((27.0 - celsius) / settle_kelvin);
    endfunction

    always begin
        wait (gfok && !settled);
        fork
            #(settle_time(temp) * 1s) settled = 1'b1;
            @(gfok);
        join_any
        disable fork;
    end

    always @(negedge gfok)
        settled = 1'b0;

    // output
    assign rstn = cmp && gfok && settled;

endmodule
