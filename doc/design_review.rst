Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from
the specification and the plan alone. A second reading of the plan added case P1. Every
fix below is built into the first cut of the netlists and benches. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - iref has no DC path in power-down, so the pin climbs toward the source compliance.
       At wake-up a reference cascode gated by vc would hold iref off for 130 to 300 ns and
       dump 13 to 30 pC onto the bias line.
     - high
     - Diode-connected lv reference with no device gated by vc. In power-down an hv NMOS
       steers iref to vss and two more pull the gate lines to vss.
     - pd bench (iref_pin_mv with the reference connected), wakeup bench (cs_gate_peak_v)
   * - R2
     - RF supply up with the logic supply at 0. An active-high pd on a dead 1.2 V line
       reads as run and a path can draw 24 mA.
     - high
     - Fail-safe translator in ``terda_vc``. The 1.2 V run signal drives an hv NMOS
       against a 750 kOhm rhigh pull-up to vdd, with 0.2 pF from vdd to the same node, so
       a missing logic supply reads as power-down.
     - startup bench, RF supply first (wrong_bits)
   * - R3
     - A divider ratio of 0.58 leaves about 0.2 V on the lv drain at ss_cold, so the
       common-source devices leave saturation before P1dB and gain follows vc.
     - high
     - Divider ratio 0.66 (vc 1.49 V at ss_cold, 1.82 V at ff_hot).
     - p1db bench (lv_drain_min_v), ripple rows at ss_cold
   * - R4
     - Cascodes with grounded gates (off groups and the idle path) see vdd plus the output
       swing, above the 3.3 V rating near a knee-limited P1dB.
     - high
     - Stress taken over all 64 cascodes with the other path powered down at code 0,
       judged by rms against 3.3 V and recorded as a peak.
     - p1db bench (vdg_peak_v, vdg_rms_v), row cascode_stress
   * - R5
     - About 21 flops clocked at 20 MHz draw 12 uA from the logic supply in power-down,
       above the 10 uA limit before any leakage.
     - high
     - The sequencer gates its own clock with the kit cell sg13g2_lgcp_1 while both paths
       are disabled and idle.
     - pd bench with the clock running. The sequencer's own current is counted once its
       gate netlist exists (listed in signoff/pending).
   * - R6
     - A one-path bench without the idle path's drains reads P1dB 0.6 to 2 dB high.
     - medium
     - Every one-path bench instantiates ``terda_analog`` with the other path powered down.
     - gain, p1db, oip3, ripple, wakeup, stability benches
   * - R7
     - vc is slower and droops more than budgeted. Switching cg4 takes 1 to 4.5 pC from
       vc, a dip of 60 to 300 mV while the whole-macro bench records.
     - medium
     - Divider 12.5 kOhm with 40 pF. The code 4 record starts at least two vc time
       constants after the last step.
     - whole bench (vc_dip_mv), wakeup bench at ss_cold
   * - R8
     - The code-dependent gate capacitance moves the 3 to 4 step by up to 0.55 dB through
       a small coupling capacitor.
     - medium
     - 10 pF coupling per side, about 11 times the gate-node load.
     - gain_step and gain_step_mismatch rows at 500 and 900 MHz
   * - R9
     - A 24-clock wait is 1.2 us at 20 MHz, longer than the wake-up limit, and too short at
       50 MHz.
     - medium
     - WAKE_CYCLES is a parameter, default 16 (0.8 us at 20 MHz), no shorter than the
       slowest measured wake-up.
     - whole bench (target_us). The sequencer's own bench is listed in signoff/pending.
   * - R10
     - CI was budgeted by its longest run rather than by the sum of all runs.
     - medium
     - CPU budget per bench, eight P1dB levels, faults on short rows.
     - CI time table in the README, from a whole run of .ci/run
   * - P1
     - ngspice starts a SIN source with a phase at its peak in the operating point, so a
       cosine ripple started at t = 0 leaves vc 13 mV off its mean, omega tau times its
       steady ripple. The decaying transient reads the vc sideband about 5 dB low, so a
       true -46 dBc could pass the -50 dBc row.
     - high
     - The operating point is solved at the mean supply and the cosine is switched on
       1 ns later by a behavioural source in the bench, so the start-up transient is
       1/(1 + (omega tau)^2) of the ripple. Two successive 100 ns records must agree.
     - ripple bench, project rows ripple_rf_settled and ripple_logic_settled
       (at most 0.5 dB between records). The case held: at ss_cold the ripple deck with
       the cosine started at t = 0 read the RF sideband at -66.1 and -66.6 dBc in its two
       records, against -64.9 dBc in both with the fix (hand run of the signoff deck,
       schematic).
