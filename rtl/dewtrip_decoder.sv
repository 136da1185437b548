// one-hot select of the ladder tap, both polarities for the transmission gates
module dewtrip_decoder (
    input  logic        vdd_on,
    input  logic [3:0]  code,
    output logic [15:0] sel,
    output logic [15:0] sel_b
);

    // no switch closes while the monitored supply is absent
    always_comb begin
        sel = '0;
        if (vdd_on)
            sel[code] = 1'b1;
    end

    assign sel_b = ~sel;

endmodule
