// terda_path_model: behavioural model of one TERDA path, pin for pin with terda_path

`include "constants.vams"
`include "disciplines.vams"

module terda_path_model(vdd, vdd_logic, vss, inp, inn, outp, outn, iref, pd, g1, g2, g3, g4);
    inout vdd, vdd_logic, vss, inp, inn, outp, outn, iref, pd, g1, g2, g3, g4;
    electrical vdd, vdd_logic, vss, inp, inn, outp, outn, iref, pd, g1, g2, g3, g4;
    electrical wake;

    // Every default is the value fitted at tt, so the model also runs without a fit.
    // input termination
    parameter real rin = 96.9 from (0:inf);

    // transconductance, differential output current over differential input voltage, per cell
    parameter real gm_cell = 4.70e-3 from (0:inf);
    parameter real gm_vdd = 0.16;
    parameter real vdd_nom = 2.5 from (0:inf);
    parameter real idc_cell = 0.749e-3 from [0:inf);

    // compression, Rapp law on the differential current with a cubic term for small signals
    // The transistors' gain drop grows as the square of the drive at low levels and steepens
    // near 1 dB. A plain Rapp law matched the P1dB but gave far too little third order at back-off.
    parameter real isat = 54.0e-3 from (0:inf);
    parameter real isat_vdd = 0.77;
    parameter real order = 3.16 from [1:20];
    parameter real cubic = 0.875 from [0:inf);

    // output
    parameter real cout = 641e-15 from [0:inf);
    parameter real cout_off = 693e-15 from [0:inf);
    parameter real gout = 24.7e-6 from [0:inf);

    // logic inputs
    parameter real logic_width = 0.02 from (0:inf);
    parameter real vlogic_min = 0.6 from (0:inf);

    // wake-up
    parameter real tau_wake = 60e-9 from (0:inf);
    parameter real wake_on = 0.85 from [0:0.99];
    parameter real wake_soft = 0.05 from (0:inf);

    // reference pin
    parameter real iref_vth = 0.45;
    parameter real iref_beta = 3.3e-3 from (0:inf);
    parameter real iref_soft = 0.03 from (0:inf);
    parameter real iref_gleak = 1e-6 from [0:inf);
    parameter real rsteer = 170.0 from (0:inf);

    real half, bit1, bit2, bit3, bit4, cells, logic_ok, on;
    real ramp, weight, weight_full;
    real gm, isat_now, ilin, ratio, idiff, idc, vov, cdrain;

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

        // transconductance and compression
        gm = gm_cell * cells * (1 + gm_vdd * (V(vdd, vss) - vdd_nom));
        isat_now = max(isat * cells / 16 * (1 + isat_vdd * (V(vdd, vss) - vdd_nom)), 1e-9);
        ilin = gm * V(inp, inn);
        ratio = ilin * ilin / (isat_now * isat_now) + 1e-18;
        idiff = weight * ilin / pow(1 + cubic * ratio + pow(ratio, order), 0.5 / order);
        idc = weight * idc_cell * cells;

        // input termination, with a weak common-mode leak so the inputs never float
        I(inp, inn) <+ V(inp, inn) / rin;
        I(inp, vss) <+ 1e-12 * V(inp, vss);
        I(inn, vss) <+ 1e-12 * V(inn, vss);

        // open drains
        I(outp, vss) <+ idc + 0.5 * idiff;
        I(outn, vss) <+ idc - 0.5 * idiff;
        I(outp, outn) <+ gout * V(outp, outn);
        // With the cascodes off the drains carry about 8 percent more capacitance at tt, and
        // the other path of the fixture loads the output as a powered-down one.
        cdrain = cout_off + (cout - cout_off) * weight;
        I(outp, vss) <+ ddt(cdrain * V(outp, vss));
        I(outn, vss) <+ ddt(cdrain * V(outn, vss));

        // reference diode, steered to vss in power-down
        vov = iref_soft * ln(1 + limexp((V(iref, vss) - iref_vth) / iref_soft));
        I(iref, vss) <+ iref_beta * vov * vov + iref_gleak * V(iref, vss);
        I(iref, vss) <+ (1 - on) * V(iref, vss) / rsteer;
    end
endmodule
