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

Review of the first cut
-----------------------

The first cut was then reviewed from its netlists, benches, RTL and the waveforms of a CI run on
a clean clone. Each case below was worked through with numbers from that run and is fixed at
its cause. Figures before and after come from ``signoff sim`` runs of the bench named, on the
schematic core unless the row says extracted. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - C1
     - The p1db deck altered the drive and ran the next transient without a reset. Levels 1
       to 7 started from a corrupted operating point (outp at a few mV with the centre tap at
       vdd, 0.3 to 0.7 mA of supply current instead of 24 mA, vc still 79 mV high at tt), so
       the sweep read a false gain expansion and a P1dB 0.8 dB high (16.0 against 15.2 dBm
       at tt).
     - high
     - ``reset`` before each level, 1 dB steps from 0 to 7 dBm of drive, and the supply
       current at the start of each record printed beside the quiescent current. P1dB on the
       schematic is now 15.3, 13.4 and 16.2 dBm at tt, ss_cold and ff_hot (first cut 16.0,
       14.4, 16.6).
     - p1db and p1db_extracted rows; idd_start_ma and iq_ma in the p1db log
   * - C2
     - The 3-bit target was synchronized bit by bit. A change from 3 to 4 with 2 ns of skew
       around a clock edge was taken as 0, so the code walked 6 dB the wrong way for one
       clock while transmitting.
     - medium
     - A target is taken only when two successive synchronized samples agree. ready falls with
       any change on the target pins and stays low until the walk to the new target ends.
     - An Icarus check of the skewed 3 to 4 change (now a straight step to 4 with ready low);
       the sequencer's self-checking bench is listed in signoff/pending
   * - C3
     - ``g = en ? code : 0`` brought the old code back for a short low pulse on en (1111 on
       g1 with pd1 high for 30 ns), and pd stayed high for about 90 ns, less than the
       power-down entry of the translator at tt.
     - medium
     - The gain bits are gated by an awake flag that en clears at once, and pd stays high for
       at least REST_CYCLES clocks (8, 400 ns) after it rises and after reset.
     - The same Icarus check (no gain bit while pd is high, pd high for 430 ns after a 10 ns
       en pulse); whole bench pd_entry_us (0.24 us at ss_cold)
   * - C4
     - The startup deck's windows missed the supply ramps and averaged currents. With peaks
       taken over the ramps themselves the cascode gate lines reached 0.18 to 0.22 V during
       a 100 ns RF ramp with the logic supply at 0, because the pdh buffers cannot drive
       below about 0.9 V of vdd. Wider line clamps did not help (0.20 V with 8 um clamps).
     - medium
     - Peaks over the ramps, 10 us ramps in each order, and pd low and at half the logic
       supply while it ramps. A MIM hold capacitor of about 0.28 pF a cell from each line to
       vss keeps the lines under 0.07 V (0.068, 0.069 and 0.066 V at tt, ss_cold and ff_hot,
       extracted core, CI run of 750fa35).
     - startup row at every corner; the divider_leg planted fault reruns it
   * - C5
     - The whole-macro deck started with both paths running, because the co-simulated outputs
       are 0 in the operating point. At ss_cold vc never left 1.487 V, so the run held no
       power-down and no wake-up, and pd was high for less than the power-down entry.
     - medium
     - Reset is held and REST_CYCLES keeps pd high until every path is down. The post script
       fails the run if either vc is not under 0.1 V when en rises, and prints the power-down
       entry time (pd rising to vc under 0.1 V).
     - whole bench, pd_entry_us at every corner
   * - C6
     - With WAKE_CYCLES = 16 the time from en to the target gain was 1.06 us at every corner,
       while the macro must wake within 1 us.
     - low
     - WAKE_CYCLES = 12 (0.6 us at 20 MHz) against the slowest wake-up measured at the corners
       and crossings, 0.506 us at ss_cold on the extracted core, a margin of 19 percent. The
       function_target row holds the whole sequence to 1.0 us. The whole deck enables with
       target 4, so it measures en to the target gain, and then walks down for the code 0
       record.
     - project row function_target (whole.target_us at most 1.0 us, every corner)
   * - C7
     - benches/oip3.sp claimed about -1 dBm a tone where CI measured -5.1 to -6.5 dBm, and R2
       above still named a 1.5 MOhm pull-up where the netlist has 750 kOhm.
     - low
     - Both texts corrected.
     - oip3 bench tone_dbm
   * - C8
     - The pd bench prints 0.0001 to 0.004 uA at the cooler corners, which signoff refuses to
       judge as a figure that seems to lack its unit's prefix.
     - low
     - The pd bench lists its figures in as_printed.
     - pd bench at tt and at the crossings
   * - C9
     - The kick test shows that nothing rings, but it is no proof of unconditional stability
       of an RF two-port.
     - new view
     - A bench of one path from the differential input to the 50 Ohm side of the transformer,
       codes 0 and 4, 10 MHz to 10 GHz, prints the smallest Edwards-Sinsky mu. Its figure is
       checked on a unilateral amplifier (mu = 7/3) and a negative resistance across a port
       (mu = 0.37) in tests/test_twoport.py.
     - project row stability_mu (at least 1, every corner)
   * - C10
     - en falling within one clock after pd fell left the rest count at REST_CYCLES, so the path
       woke again three clocks later after about 0.15 us of power-down, less than the 0.24 us
       power-down entry at ss_cold (found by the sequencer's testbench, cases
       disable_at_clock_0_after_wake and random).
     - medium
     - The rest count is also cleared on the edge that wakes the path.
     - logic bench (logic.failures), logic_wake_short planted fault
   * - C11
     - The synthesized sequencer has 280 kit cells (56 flip-flops) against the plan's budget of
       under 200, because each path keeps four 3-bit target registers for the two-sample
       agreement. Their leakage raises the power-down current at ff_hot from 0.084 uA to
       2.8 uA, above the plan's 2 uA target.
     - low
     - None in this cut. The pd_current row (10 uA) is met with the gate-level sequencer. Fewer
       target registers would save about 24 flip-flops.
     - pd bench with the gate netlist (pd_current at ff_hot), flow bench (cell count in its log)

Review of the macro behind its package
--------------------------------------

Every locked row was met when the macro was put where a user puts it: behind bond wires, with
the resistance of its buses, with two carriers and with a model that must predict figures it
was not fitted on. Each case below was worked through with numbers and is fixed at its cause.
The package is now part of the bench fixture (``terda_package`` in benches/bench.inc), so every
row is judged behind it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - K1
     - Behind 1 nH and 0.1 Ohm on every pin, vss on two wires (0.5 nH) and 100 fF on each RF
       pad, the drains oscillate in common mode at 4.14 GHz at code 4 (683 mV peak to peak,
       24 mV differential, ring_mv 24.2 at tt and 27.6 at ff_hot against 1 mV). The p1db
       bench read 3.5 dB of false expansion at 5 dBm of drive. The kick bench could not see
       it, because it kicked the differential mode of a symmetric circuit with path 2 down,
       and mu is a differential two-port figure.
     - high
     - The input termination is split into two 50 Ohm halves whose centre tap goes to vss
       through 10 pF, and each path carries ``terda_damp``: 0.25 pF from each drain to a
       centre node with 40 Ohm to vss, and 25 pF of supply decap with 10 Ohm in series. The
       loop is worked through below.
     - stability bench behind the package, differential and common-mode kicks, codes 0 and
       4, codes 4 and 4, 4 and 0, one vss wire; rows stability, stability_cm, stability_gate,
       stability_early_dm and stability_early_cm at every corner
