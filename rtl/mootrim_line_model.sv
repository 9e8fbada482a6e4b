// Real-number model of one delay line and its DAC-fed bias, fitted from block simulations by benches/model.py.
module mootrim_line_model #(
`include "mootrim_line_model_tt.svh"
) (
    input  logic [6:0] code,
    input  logic       extra,        // spare unit, held high on the long replica
    input  logic       range_slow,
    input  logic [5:0] dac,
    input  logic [3:0] fine,
    input  real        temp_c,
    input  real        vdd_v,
    output real        delay_ns
);

    // DAC CURRENT
    function automatic real bias_ua(input logic [5:0] level, input logic [3:0] sub, input real dt, input real dv);
        real weights[6];
        real subs[4];
        real total;
        weights = '{DAC_BIT0_UA, DAC_BIT1_UA, DAC_BIT2_UA, DAC_BIT3_UA, DAC_BIT4_UA, DAC_BIT5_UA};
        subs    = '{FINE_BIT0_UA, FINE_BIT1_UA, FINE_BIT2_UA, FINE_BIT3_UA};
        total   = DAC_ZERO_UA;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (level[bit_index]) total += weights[bit_index];
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (sub[bit_index]) total += subs[bit_index];
        return total * (1.0 + DAC_T1 * dt + DAC_T2 * dt * dt) * (1.0 + DAC_V1 * dv + DAC_V2 * dv * dv);
    endfunction

    // UNITS SWITCHED IN, RELATIVE TO 128
    function automatic real relative_units(input logic [6:0] level, input logic spare, input logic slow);
        real weights[7];
        real units;
        real total;
        weights = '{BIT0_REL, BIT1_REL, BIT2_REL, BIT3_REL, BIT4_REL, BIT5_REL, BIT6_REL};
        total   = spare ? EXTRA_REL : 0.0;
        for (int bit_index = 0; bit_index < 7; bit_index++)
            if (level[bit_index]) total += weights[bit_index];
        // The bow carries what the bit weights cannot: units do not add exactly.
        units  = real'(level) + (spare ? 1.0 : 0.0);
        total += BOW_REL * units * (128.0 - units) / 128.0;
        return slow ? total * (1.0 + SLOW_GAIN) : total;
    endfunction

    // DELAY
    function automatic real line_delay_ns(input logic [6:0] level, input logic spare, input logic slow,
                                          input logic [5:0] dac_level, input logic [3:0] sub,
                                          input real temp, input real vdd);
        real dt;
        real dv;
        real ratio;
        real zero_part;
        real unit_part;
        dt = temp - TEMP_REF_C;
        dv = vdd - VDD_REF_V;
        ratio = bias_ua(dac_level, sub, dt, dv) / CURRENT_REF_UA;
        zero_part = D0_NS * (1.0 + D0_T1 * dt + D0_T2 * dt * dt) * (1.0 + D0_V1 * dv + D0_V2 * dv * dv)
                  * $pow(ratio, -(D0_EXP + D0_EXP_T1 * dt + D0_EXP_T2 * dt * dt + D0_EXP_V1 * dv + D0_EXP_V2 * dv * dv));
        unit_part = UNITS_NS * (1.0 + UNITS_T1 * dt + UNITS_T2 * dt * dt) * (1.0 + UNITS_V1 * dv + UNITS_V2 * dv * dv)
                  * $pow(ratio, -(UNITS_EXP + UNITS_EXP_T1 * dt + UNITS_EXP_T2 * dt * dt
                                  + UNITS_EXP_V1 * dv + UNITS_EXP_V2 * dv * dv));
        return zero_part + unit_part * relative_units(level, spare, slow);
    endfunction

    assign delay_ns = line_delay_ns(code, extra, range_slow, dac, fine, temp_c, vdd_v);

endmodule
