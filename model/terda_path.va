// terda_path_model: behavioural model of one TERDA path, pin for pin with terda_path
// It stands in for the transistor blocks only. The passives of terda_path (snubber, decap and
// wire loads) go beside it, as terda_path_model in the model decks has them.

`include "constants.vams"
`include "disciplines.vams"

module terda_path_model(vdd, vdd_logic, vss, inp, inn, outp, outn, iref, pd, g1, g2, g3, g4);
    inout vdd, vdd_logic, vss, inp, inn, outp, outn, iref, pd, g1, g2, g3, g4;
    electrical vdd, vdd_logic, vss, inp, inn, outp, outn, iref, pd, g1, g2, g3, g4;
    electrical wake, supply, centre, centre_cap;

    // Defaults are not a fit; set parameters from a card.
    // input termination, split at a centre tap that reaches vss through rin_cm and cin_cm
    parameter real rin = 96.9 from (0:inf);
    parameter real rin_cm = 0.1 from (0:inf);
    parameter real cin_cm = 6.73e-12 from (0:inf);

    // transconductance, differential output current over differential input voltage, per cell
    parameter real gm_cell = 4.68e-3 from (0:inf);
    parameter real gm_vdd = 0.16;
    parameter real vdd_nom = 2.5 from (0:inf);
    // The supply reaches gm and isat through the vc filter, 2.77 kOhm and 40 pF at tt (calculated).
    parameter real tau_supply = 111e-9 from (0:inf);
    parameter real idc_cell = 0.749e-3 from [0:inf);

    // Compression, the odd part of each side's law: a Rapp law with a cubic term for small
    // signals, written on the differential current that gm times twice the side's input gives.
    // A plain Rapp law matched the P1dB but gave far too little third order at back-off.
    parameter real isat = 0.148 from (0:inf);
    parameter real isat_vdd = 1.15;
    parameter real order = 1.21 from [1:20];
    parameter real cubic = 1.5 from [0:inf);

    // even part of each side's law, per conducting cell
    // It turns into a rectifier above even_limit, as one side of a cell without a tail cuts off.
    parameter real even_cell = 8.14e-3 from [0:inf);
    parameter real even_limit = 0.388 from (0:inf);

    // drain knee, V / (knee_v + knee_r * I) through a tanh
    parameter real knee_v = 0.181 from (0:inf);
    parameter real knee_r = 3.48 from [0:inf);

    // output
    parameter real cout = 529e-15 from [0:inf);
    parameter real cout_off = 583e-15 from [0:inf);
    parameter real gout = 20.3e-6 from [0:inf);

    // logic inputs
    parameter real logic_width = 0.02 from (0:inf);
    parameter real vlogic_min = 0.6 from (0:inf);

    // wake-up
    parameter real tau_wake = 60.1e-9 from (0:inf);
    parameter real wake_on = 0.85 from [0:0.99];
    parameter real wake_soft = 0.05 from (0:inf);

    // reference pin
    parameter real iref_vth = 0.45;
    parameter real iref_beta = 3.3e-3 from (0:inf);
    parameter real iref_soft = 0.03 from (0:inf);
    parameter real iref_gleak = 1e-6 from [0:inf);
    parameter real rsteer = 170.0 from (0:inf);
    // The iref route of terda_bias is 50 fF. Without it the bond wire on iref held the model's
    // 15 dBm sweep level at ff_hot to 'timestep too small' on its first step.
    parameter real ciref = 50e-15 from [0:inf);

    real half, bit1, bit2, bit3, bit4, cells, logic_ok, on;
    real ramp, weight, weight_full;
    real gm, isat_now, idc, vov, cdrain;
    real vside_p, vside_n, ilin_p, ilin_n, ratio_p, ratio_n, iside_p, iside_n, knee_p, knee_n;

    analog begin
        // thermometer bits and power-down, read as voltages
        half = 0.5 * V(vdd_logic, vss);
        bit1 = 0.5 * (1 + tanh((V(g1, vss) - half) / logic_width));
        bit2 = 0.5 * (1 + tanh((V(g2, vss) - half) / logic_width));
        bit3 = 0.5 * (1 + tanh((V(g3, vss) - half) / logic_width));
        bit4 = 0.5 * (1 + tanh((V(g4, vss) - half) / logic_width));
        cells = 1 + bit1 + 2 * bit2 + 4 * bit3 + 8 * bit4;

        // A missing logic supply powers the path down, as the fail-safe translator does.
        logic_ok = 0.5 * (1 + tanh((V(vdd_logic, vss) - vlogic_min) / logic_width));
        on = logic_ok * 0.5 * (1 - tanh((V(pd, vss) - half) / logic_width));

        // wake-up state, a first-order lag behind pd
        I(wake, vss) <+ V(wake, vss) - on;
        I(wake, vss) <+ ddt(tau_wake * V(wake, vss));

        // The gain follows the state only past wake_on, where the cascodes start to conduct.
        ramp = (V(wake, vss) - wake_on) / (1 - wake_on);
        weight_full = wake_soft * ln(1 + exp(1 / wake_soft));
        weight = wake_soft * ln(1 + limexp(ramp / wake_soft)) / weight_full;

        // supply as the cascodes see it, through the vc filter
        I(supply, vss) <+ V(supply, vss) - V(vdd, vss);
        I(supply, vss) <+ ddt(tau_supply * V(supply, vss));

        // transconductance and compression
        gm = gm_cell * cells * (1 + gm_vdd * (V(supply, vss) - vdd_nom));
        isat_now = max(isat * cells / 16 * (1 + isat_vdd * (V(supply, vss) - vdd_nom)), 1e-9);
        idc = idc_cell * cells;

        // Each side follows its own input against the model's vss, so the even-order current
        // leaves through vss and the package's ground wires push back on both sides, as on the die.
        vside_p = V(inp, vss);
        vside_n = V(inn, vss);
        ilin_p = 2 * gm * vside_p;
        ilin_n = 2 * gm * vside_n;
        ratio_p = ilin_p * ilin_p / (isat_now * isat_now) + 1e-18;
        ratio_n = ilin_n * ilin_n / (isat_now * isat_now) + 1e-18;
        iside_p = idc + 0.5 * ilin_p / pow(1 + cubic * ratio_p + pow(ratio_p, order), 0.5 / order)
            + even_cell * cells * vside_p * vside_p / sqrt(1 + vside_p * vside_p / (even_limit * even_limit));
        iside_n = idc + 0.5 * ilin_n / pow(1 + cubic * ratio_n + pow(ratio_n, order), 0.5 / order)
            + even_cell * cells * vside_n * vside_n / sqrt(1 + vside_n * vside_n / (even_limit * even_limit));

        // drain knee, harder at higher current
        knee_p = tanh(V(outp, vss) / (knee_v + knee_r * max(iside_p, 0)));
        knee_n = tanh(V(outn, vss) / (knee_v + knee_r * max(iside_n, 0)));

        // input termination, centre-tapped
        I(inp, centre) <+ 2 * V(inp, centre) / rin;
        I(inn, centre) <+ 2 * V(inn, centre) / rin;
        I(centre, centre_cap) <+ V(centre, centre_cap) / rin_cm;
        I(centre_cap, vss) <+ ddt(cin_cm * V(centre_cap, vss));
        I(centre_cap, vss) <+ 1e-12 * V(centre_cap, vss);

        // open drains
        I(outp, vss) <+ weight * iside_p * knee_p;
        I(outn, vss) <+ weight * iside_n * knee_n;
        I(outp, outn) <+ gout * V(outp, outn);
        // With the cascodes off the drains carry about 10 percent more capacitance at tt, and
        // the other path of the fixture loads the output as a powered-down one.
        cdrain = cout_off + (cout - cout_off) * weight;
        I(outp, vss) <+ ddt(cdrain * V(outp, vss));
        I(outn, vss) <+ ddt(cdrain * V(outn, vss));

        // reference diode, steered to vss in power-down
        vov = iref_soft * ln(1 + limexp((V(iref, vss) - iref_vth) / iref_soft));
        I(iref, vss) <+ iref_beta * vov * vov + iref_gleak * V(iref, vss);
        I(iref, vss) <+ (1 - on) * V(iref, vss) / rsteer;
        I(iref, vss) <+ ddt(ciref * V(iref, vss));
    end
endmodule
