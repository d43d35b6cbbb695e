// gadmix behavioural model: multi-tanh triplet, IF input with a signal-dependent capacitance,
// smooth tanh LO with the quad's conversion and cubic, single-pole load
`include "constants.vams"
`include "disciplines.vams"

module gadmix_model(VCC, GND, IFP, IFN, LOP, LON, OUTP, OUTN, RANGE);
    inout VCC, GND, IFP, IFN, LOP, LON, OUTP, OUTN, RANGE;
    electrical VCC, GND, IFP, IFN, LOP, LON, OUTP, OUTN, RANGE;

    // pair states: V(state) is the tanh argument of each pair's share of its tail
    electrical centre_state, outer_a_state, outer_b_state;

    // tails
    parameter real centre_tail = 6.4e-3 from (0:inf);
    parameter real outer_tail_a = 7.2e-3 from [0:inf);
    parameter real outer_tail_b = 7.2e-3 from [0:inf);
    parameter real alpha = 0.99 from (0:inf);

    // pairs
    parameter real thermal_voltage = 25.85e-3 from (0:inf);
    parameter real offset_centre = 0;
    parameter real offset_outer_a = 86e-3;
    parameter real offset_outer_b = -86e-3;
    parameter real emitter_resistance_centre = 8 from [0:inf);
    parameter real emitter_resistance_outer = 12 from [0:inf);

    // IF input of each range: resistance, and a capacitance that rises by if_rise over if_width
    parameter real if_resistance = 100 from (0:inf);
    parameter real if_capacitance = 0 from [0:inf);
    parameter real if_rise = 0;
    parameter real if_width = 0.1 from (0:inf);
    parameter real if_resistance_lowpower = 100 from (0:inf);
    parameter real if_capacitance_lowpower = 0 from [0:inf);
    parameter real if_rise_lowpower = 0;
    parameter real if_width_lowpower = 0.1 from (0:inf);

    // quad: conversion factor of each range and third-order term of its own transfer
    // of the triplet's current, 1/A^2
    parameter real quad_gain = 1 from (0:inf);
    parameter real quad_gain_lowpower = 1 from (0:inf);
    parameter real quad_cubic = 0;

    // LO: input termination and voltage gain to the quad bases
    parameter real lo_resistance = 100 from (0:inf);
    parameter real lo_gain = 1 from (0:inf);

    // load: resistance and pole of each output
    parameter real load_resistance = 78 from (0:inf);
    parameter real load_pole = 30e9 from (0:inf);

    // range pin: outer tails on above half the supply
    parameter real range_width = 50e-3 from (0:inf);

    real vin, outer_on, tail_c, tail_a, tail_b;
    real share_c, share_a, share_b, idiff, itotal, lo, load_capacitance;
    real charge_linear, charge_lowpower;

    analog begin
        vin = V(IFP, IFN);
        outer_on = 0.5 * (1 + tanh((V(RANGE, GND) - 0.5 * V(VCC, GND)) / range_width));
        tail_c = centre_tail;
        tail_a = outer_tail_a * outer_on;
        tail_b = outer_tail_b * outer_on;

        // each pair: vin - offset = 2 VT u + RE I tanh(u), solved through its state node
        I(centre_state) <+ 2 * thermal_voltage * V(centre_state)
            + emitter_resistance_centre * tail_c * tanh(V(centre_state)) - (vin - offset_centre);
        I(outer_a_state) <+ 2 * thermal_voltage * V(outer_a_state)
            + emitter_resistance_outer * tail_a * tanh(V(outer_a_state)) - (vin - offset_outer_a);
        I(outer_b_state) <+ 2 * thermal_voltage * V(outer_b_state)
            + emitter_resistance_outer * tail_b * tanh(V(outer_b_state)) - (vin - offset_outer_b);

        share_c = tail_c * tanh(V(centre_state));
        share_a = tail_a * tanh(V(outer_a_state));
        share_b = tail_b * tanh(V(outer_b_state));
        idiff = alpha * (share_c + share_a + share_b);
        itotal = alpha * (tail_c + tail_a + tail_b);

        // quad commutation by the LO at its bases
        idiff = idiff * (1 + quad_cubic * idiff * idiff)
            * (outer_on * quad_gain + (1 - outer_on) * quad_gain_lowpower);
        lo = tanh(lo_gain * V(LOP, LON) / (2 * $vt));
        I(OUTP, GND) <+ 0.5 * (itotal + idiff * lo);
        I(OUTN, GND) <+ 0.5 * (itotal - idiff * lo);

        // loads
        load_capacitance = 1 / (`M_TWO_PI * load_pole * load_resistance);
        I(VCC, OUTP) <+ V(VCC, OUTP) / load_resistance;
        I(VCC, OUTN) <+ V(VCC, OUTN) / load_resistance;
        I(OUTP, GND) <+ load_capacitance * ddt(V(OUTP, GND));
        I(OUTN, GND) <+ load_capacitance * ddt(V(OUTN, GND));

        // IF input of each range, blended by the range pin as the outer tails are
        charge_linear = if_capacitance * vin + if_rise * (vin - if_width * tanh(vin / if_width));
        charge_lowpower = if_capacitance_lowpower * vin
            + if_rise_lowpower * (vin - if_width_lowpower * tanh(vin / if_width_lowpower));
        I(IFP, IFN) <+ vin * (outer_on / if_resistance + (1 - outer_on) / if_resistance_lowpower)
            + ddt(outer_on * charge_linear + (1 - outer_on) * charge_lowpower);

        // LO termination, with a weak common-mode path for floating sources
        I(LOP, LON) <+ V(LOP, LON) / lo_resistance;
        I(IFP, GND) <+ 1e-6 * V(IFP, GND);
        I(IFN, GND) <+ 1e-6 * V(IFN, GND);
        I(LOP, GND) <+ 1e-6 * V(LOP, GND);
        I(LON, GND) <+ 1e-6 * V(LON, GND);
    end
endmodule
