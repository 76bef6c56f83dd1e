`timescale 1ns / 1ps

// defaults from signoff sim signoff/rodwell_bias.toml model --corner typical --schematic (tt, 27 C, 1.8 V, trim code 12)
module rodwell_bias_model #(
    parameter real VBG            = 1.2,           // bandgap input
    parameter real T0             = 27.0,
    parameter real A_HIGH         = 502.0194e-6,   // res_high_po first- and second-order coefficients
    parameter real B_HIGH         = 1.208778e-6,
    parameter real A_GENERIC      = 891.6e-6,      // res_generic_po
    parameter real B_GENERIC      = 0.8443e-6,
    parameter real R_BODY0        = 185349.4,      // string at code 0, half step shorted, at T0 (res_high_po)
    parameter real R_STEP0        = 4433.954,      // one code step at T0 (res_high_po); the half step is R_STEP0 / 2
    parameter real K_COPY         = 1.013265,      // iref over vbg / R_string
    parameter real R_REF_HIGH0    = 9550.943,      // R_ref's res_high_po part at T0
    parameter real R_REF_GENERIC0 = 30709.12,      // R_ref's res_generic_po part at T0
    parameter real R_UNIT0        = 229222.6,      // one unit leg's resistor at T0 (res_high_po)
    parameter real D0             = 27.62481e-3,   // source difference at T0 and 5 uA of reference current
    parameter real D1             = -39.19371e-6,  // its slope beyond PTAT, per K
    parameter real D2             = 1.197846e-3,   // its growth with ln(I_ref / 5 uA), moderate inversion
    parameter real S_LINE         = -0.47444e-2,   // relative output change per volt of vdd about 1.8 V
    parameter real K_P            = 0.9999869      // PMOS finger current over the unit leg current
) (
    input  real        vdd,
    input  real        temp,
    input  logic [4:0] code,    // string code, larger code = more resistance = less current
    input  logic       half,    // 1 shorts the half step (trim mode), 0 leaves it in circuit
    input  logic       range,   // 0: one finger (1 uA), 1: five fingers (5 uA)
    input  logic [3:0] sink,    // bit 0 is iout_a
    input  logic [3:0] source,
    output real        iout_a,  // current into each pin, amperes: positive sinks, negative sources, 0 off
    output real        iout_b,
    output real        iout_c,
    output real        iout_d
);

    localparam real I_NOMINAL = 5.0e-6;

    function automatic real tempco(input real a, input real b, input real t);
        return 1.0 + a * (t - T0) + b * (t - T0) * (t - T0);
    endfunction

    function automatic real unit_current(input real supply, input real t, input logic [4:0] steps, input logic shorted);
        real r_string, i_ref, r_ref, r_unit, d;
        r_string = (R_BODY0 + (steps + (shorted ? 0.0 : 0.5)) * R_STEP0) * tempco(A_HIGH, B_HIGH, t);
        i_ref = K_COPY * VBG / r_string;
        r_ref = R_REF_HIGH0 * tempco(A_HIGH, B_HIGH, t) + R_REF_GENERIC0 * tempco(A_GENERIC, B_GENERIC, t);
        r_unit = R_UNIT0 * tempco(A_HIGH, B_HIGH, t);
        d = (D0 + D2 * $ln(i_ref / I_NOMINAL)) * (t + 273.15) / (T0 + 273.15) + D1 * (t - T0);
        return (i_ref * r_ref + d) / r_unit * (1.0 + S_LINE * (supply - 1.8));
    endfunction

    // both lines of one output high is no mode, so it gives a NaN like an unknown input
    function automatic real pin_current(input real unit, input logic sinks, input logic sources);
        if ((^{sinks, sources}) === 1'bx || (sinks && sources))
            return 0.0 / 0.0;
        if (sinks)
            return unit;
        if (sources)
            return -K_P * unit;
        return 0.0;
    endfunction

    real unit;
    assign unit = ((^{code, half, range}) === 1'bx) ? 0.0 / 0.0 : (range ? 5.0 : 1.0) * unit_current(vdd, temp, code, half);
    assign iout_a = pin_current(unit, sink[0], source[0]);
    assign iout_b = pin_current(unit, sink[1], source[1]);
    assign iout_c = pin_current(unit, sink[2], source[2]);
    assign iout_d = pin_current(unit, sink[3], source[3]);

endmodule
