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
   * - K2
     - The core's vss was one Metal4 bus 12.6 um wide and about 400 um long with its only pin at
       one end, and capacitance-only extraction left out its 2.8 Ohm. With that resistance
       added at tt the 3 to 4 step fell from 5.92 to 5.60 dB at 900 MHz and the code 4 gain by
       0.73 dB, because the drop doubles when cg4's eight cells turn on.
     - medium
     - The core is redrawn as a six by ten common-centroid array with dummies on every side,
       a ptap ring round every row, and TopMetal1 straps for outp, vss and outn on both sides.
       signoff/terda_core_rc.toml extracts it with wire resistance.
     - row gain_step_rc on the RC view at every corner; the ir_drop bench prints the rise of
       vss at code 4 (stretch row ir_drop_rc)
   * - K3
     - The buses were sized for the quiescent current, but class-AB operation raises the
       average: at ff_hot the vss bus carried 28.7 mA at the rated-stress output and 36.2 mA at
       P1dB, and both paths idle at code 4 already draw 48.6 mA through the shared vss.
     - medium
     - The p1db bench prints the average and rms current in the vss and drain bond wires at
       each level and at P1dB, and the layout script sizes every bus and via array from the
       ff_hot P1dB figures with its arithmetic in the script. The stress bench records both
       paths at code 4 for the straps that the macro's assembly will share.
     - p1db bench (vss_avg_p1db_ma, drain_rms_p1db_ma), stress bench (vss_avg_rated_ma,
       vss_rms_rated_ma), the sizing lines of magic.log, which stop make layout on a shortfall
   * - K4
     - The rated-stress output (8.4 dBm at ff_hot) was a single-carrier figure. Two aggregated
       carriers of 8.4 dBm each put 2.75 + 2 x 0.85 = 4.45 V across a cascode whose gate is
       grounded.
     - medium
     - The rating is a peak envelope power, 8.0 dBm at the load, with both paths driven and
       the other path at code 3 so that its cg4 cascodes see the full swing. An OFDM signal
       with 9 dB of peak-to-average ratio must then average -1 dBm or less.
     - stress bench, project row stress_rated (vdg_peak_rated_v at most 3.6 V, every corner)
   * - K5
     - The model's compression was fitted to the same 900 MHz sweep that model_agreement
       compares it with, so the row measured the fit and not a prediction (0.009 to 0.033 dB).
     - medium
     - The compression is fitted to a block run of its own, and the fixture sweep at 900 MHz
       is only compared. On that fit the model read 1.26 to 2.31 dB above the transistors,
       which R4 below takes up.
     - model bench (model_agreement, with the fit's own figures printed apart)
   * - K6
     - scripts/crossings.py merged configurations itself and judged each figure against its
       limits, ignoring the corners of a row, as_printed and the rule for a negative figure
       under a lone max.
     - medium
     - The script quotes each row's verdict from the spec/table.md that ``signoff sim`` leaves
       in the run's folder, and keeps only the run stamps and the assembly of the table. A
       missing or garbled table, an unfinished run or a non-zero exit is listed as a failure.
     - tests/test_crossings.py; doc/crossings.rst
   * - K7
     - doc/crossings.rst came from runs made before the model, logic and flow benches, with
       uncommitted changes, and had no skewed process corner. In review runs the pd bench
       stopped at slow n, fast p, -40 C and 1.08 V logic with 'Timestep too small' at rst_n.
     - low
     - The crossings gain sf and fs cold at the supply that stresses the level shifters and the
       vc header most, and slow and cold at the high RF supply. The pd bench ramps both supplies
       from 0 in 20 ns, so the sequencer's latches settle on the ramp. Every bench is rerun at
       every crossing from a clean clone of the commit that doc/crossings.rst names.
     - make crossings, doc/crossings.rst (generated)
   * - K8
     - The pd bench carried the synthesized sequencer (280 cells), not the routed one with its
       hold and clock buffers.
     - low
     - flow/gates_to_spice.py converts the routed netlist with Yosys's own write_spice, after
       dropping the physical-only cells, and adds the two supply pins. The pd bench carries all
       334 cells.
     - pd bench (pd_current at ff_hot), tests/test_gates.py

The common-mode loop at the worst corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the fix was built, a reviewer who had no part in it worked the loop through from the
specification, the plan and the netlists, against a first proposal that damped it at the
input pads alone (the centre-tapped termination). Figures come from plain ngspice decks of the
packaged macro (terda_core extracted with capacitance only, the other blocks as schematics): an
AC current driven into the die's vss, whose impedance was fitted with a rational function (orders
4, 6 and 8 agree) to find the loop's poles and their Q, where a negative Q is a growing ring.
Transient kicks confirmed the worst case.

The loop is the common-source devices of both paths, whose sources sit on the die's vss. The vss
wires carry their common-mode current. On the gate side the gates reach board ground through the
10 pF coupling capacitors and the input wires, which act as 0.5 nH in common mode, and the
100 Ohm termination is invisible in common mode. Seen from the die's vss the devices act as
source followers with an inductive gate network, so the impedance is roughly
(1 - w^2 Lg Cgs) / gm, which turns negative above the resonance of the gate-side wire with the
gate capacitance (Re Z of the die's vss down to -2.2 Ohm between 3.5 and 4.15 GHz at tt, code 4,
pole at 4.3 GHz). The drains take part too: with ideal output pins the mode moves to 5.5 GHz.

.. list-table:: Q of the loop at code 4 without damping
   :header-rows: 1

   * - Case
     - Two vss wires
     - One vss wire
   * - One path at code 4
     - -5.8
     - -3.6
   * - Codes 4 and 0
     - -5.3
     - -3.5
   * - Codes 4 and 4
     - -2.6
     - -2.0
   * - One path at code 0
     - +4.6
     - +2.9

.. list-table:: Findings on the first proposal
   :header-rows: 1
   :widths: 5 45 8 42

   * - #
     - Failing case
     - Severity
     - Outcome
   * - L1
     - With the centre-tapped termination alone, one path is stable (Q +7 to +11) but codes 4
       and 4 still oscillate at every corner. At ss_cold with one vss wire a common-mode kick
       leaves a steady 2.1 V peak to peak on the drain pads and 1.18 V on the gates (Q -5.7
       at 4.54 GHz). Both paths' common-mode current shares the ground wires, which doubles
       the effective gm against the same damping per path.
     - high
     - Damping added on the drain side and on the supply (``terda_damp``), below.
   * - L2
     - The pad-side damping cannot be raised enough. In common mode the pads see 25 Ohm plus
       the capacitor, and 25 Ohm is the floor that the 100 Ohm differential termination sets.
       A 40 pF centre-tap capacitor, 50 Ohm in series with it, the termination moved to the gate
       side of the coupling capacitors, and 25 or 50 Ohm series gate resistors all left codes 4
       and 4 unstable (Q -2.7 to -6.7). A damped decap from vdd to vss alone improved it to
       -15.
     - high
     - The termination stays centre-tapped, since it makes every one-path case stable at no
       differential cost, and the remaining loop is damped on the ground side.
   * - L3
     - The mode also depends on the output wires. With ideal output pins codes 4 and 4
       oscillate at 5.5 GHz even with 0.2 nH of vss (Q -28.7), so a board with much shorter
       output wires than the stated 1 nH behaves differently.
     - low
     - The datasheet states that stability is shown for the stated package.

Checked and found sound in that review: the gain steps with the centre-tapped termination (6.02
to 6.03 dB at 500 MHz and 6.02 to 6.11 dB at 900 MHz at all three corners, within 0.001 dB of the
design before), the input match at the board pins (S11 -22.4 to -30.7 dB), and the halves of the
termination (50.1 Ohm at tt). Power-down current, wake-up and the ripple path were only
calculated: the centre-tap capacitor blocks DC, charges through about 25 Ohm in about 0.5 ns,
and presents 1.6 kOhm at 10 MHz.

The damping that was then chosen was found with the same AC pole fit, first with ideal elements
and then with the kit's devices. Gate-side measures were tried first, because tying the gates to the die's vss (100 pF,
ideal) removes the negative resistance. Any gate-to-vss capacitance large enough to help (5 pF a side, Q +48) loads the
differential input as much as the common mode, which costs about 2.5 dB of gain. Large capacitors
on the cascode gate lines (5 to 100 pF) and resistors in series with the cascode gates changed
nothing, and a 100 Ohm resistor in each cell's source (a tail) helped (Q +12) at 150 mV of
headroom. The drain side responds: capacitors from each drain to a centre node with a resistor
to vss damp the drains' common mode while differentially each drain only sees the capacitor.
0.5 pF a side with 20 Ohm on the macro, together with a damped supply decap of 50 pF and 5 Ohm
(two paths' worth of ``terda_damp``), gives the Q below. A larger snubber damps more, but 1 pF
a side costs 2.4 dB of gain at 900 MHz and 0.5 pF costs 1.2 dB.

.. list-table:: Q of the damped loop, kit devices, worst of the loop's poles
   :header-rows: 1

   * - Case
     - tt, two wires / one
     - ss_cold, two wires / one
     - ff_hot, two wires / one
   * - One path at code 0
     - +4.0 / +3.0
     - +3.6 / +2.7
     - +4.4 / +3.2
   * - One path at code 4
     - +3.1 / +3.1
     - +2.7 / +2.8
     - +3.7 / +3.5
   * - Codes 4 and 0
     - +3.2 / +3.3
     - +2.9 / +3.2
     - +3.8 / +3.7
   * - Codes 4 and 4
     - +4.7 / +6.5
     - +4.0 / +6.3
     - +5.3 / +7.5

A second family of poles near 12 to 13 GHz has Q of 8 to 18 in every case, with and without the
damping. The packaged kick bench then confirmed the fix on the transistors at every corner.

Review of the packaged macro and its CI
---------------------------------------

The macro was stable behind its package in every kick case at the three corners, and the
redrawn core held its steps with wire resistance extracted. A review of eba051b then found
headroom given away by the fix of the common-mode loop, a start-up fault at a crossing, a model
that could not see what the transistors see, and a CI run over its 30 minutes (36.8 minutes,
244 CPU minutes). Each case below was worked through with numbers and is fixed at its cause.
Figures come from ``signoff sim`` runs of the bench named, schematic blocks and extracted core,
unless the row says otherwise. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - The snubber was placed once a path and the two paths' drains are joined, so each drain
       carried 0.5 pF of cap_cmim to the snubber's centre node, a virtual ground for the
       differential signal. Code-4 gain at 900 MHz read 14.28 dB at tt against 15.51 dB
       without the snubber, and P1dB 13.52 dBm.
     - high
     - One ``terda_damp`` for the macro, sized by the worst kick case (the one-wire margin
       case with both paths at code 4): 0.2 pF from each drain with 51 Ohm to vss. 0.15 pF
       rang at 2.6 mV 20 ns after the kick at tt. Gain 15.00 dB at tt, steps 6.02 to 6.12 dB
       (CI run of 00048ef). With 60 Ohm the one-wire case read 1.063 mV 20 ns after a
       common-mode kick at the crossing sf_highv_cold; the resistor sets that case sharply
       (0.57 mV at 51 Ohm, 64 mV at 96 Ohm), and it does not load the differential signal.
     - stability bench, every kick case at tt, ss_cold and ff_hot in CI and at every crossing
       (doc/crossings.rst); gain bench
   * - R2
     - The cells have no tail, so their even-order current returns through the die's vss:
       9.8 mA at 1.8 GHz in the vss wires at 4 dBm of drive at tt, about 55 mV on the
       sources of the common-source devices. With the vss inductance at 1 pH, P1dB rose from
       13.52 to 14.38 dBm with the small-signal gain unchanged.
     - high
     - The stated package is an exposed pad with six 0.45 nH down bonds, counted with a
       coupling of 0.3 between every pair, and 0.05 nH of vias (0.24 nH in all), in
       benches/bench.inc and the datasheet. The supply decap's series resistor went from 10 to
       3 Ohm, so the vdd wire is a second return. One 1 nH vss wire stays as the stability
       margin case. P1dB 14.66 dBm and OIP3 26.30 dBm at tt (CI run of 00048ef). The OIP3 aim of 26.5 dBm is
       not met; design notes, the package's cost.
     - p1db and oip3 benches; stability bench (cases 9 and 10 on one wire)
   * - R3
     - The startup bench failed at the crossing ss_bcs_cold with 4 wrong states: cg1 of both
       paths reached 0.1028 V when the logic supply ramped after the RF supply. The clamps
       were already off and the line driver's pull-down not yet on while vc rose, and the
       drawn core coupled 67 fF from vc onto cg1 against 5 to 8 fF for cg2 to cg4.
     - high
     - A vss shield line between vc and cg1 in every row and a vss spine between their
       spines, so every line takes 4.4 to 5.1 fF from vc (make extract), and a 1 um hv NMOS
       hold-down on each line in terda_ls, gated by the translator's inverted input, so the
       line is held low whenever its bit is low and the logic supply is up.
     - startup bench at ss_bcs_cold (0 wrong states, cg1 peak 1.7 mV) and at every corner
       and crossing
   * - R4
     - The model's compression was fitted to a held-drain block run with an ideal vss, so it
       could not see the second-harmonic ground bounce, and its law had no drain knee. The
       model read P1dB 1.26 to 2.31 dB above the transistors.
     - high
     - A law for each side against the model's own vss pin, so the even-order current flows
       through the fixture's package wires, a drain knee fitted from a packaged DC output
       characteristic, and every fit from block runs with the package in place. The model
       bench prints the OIP3 error beside the P1dB error. Design notes, path model per side.
       The packaged rounds of the even-order fit once carried the law's misfit forward, so
       at sf_highv_cold it grew to 1.04 dB rms and the fit stopped; each round now aims at the
       measurements less the package's effect on the last law (design notes, even-order fit
       at sf_highv_cold).
     - model bench at every corner (model_agreement) and every crossing; model_ac and aclr
   * - R5
     - The pd bench stopped with 'Timestep too small' at 85.3 ns at the crossing ff_wcs_hot,
       inside the row's own corner, and did not finish within 30 minutes at the four cold
       crossings.
     - medium
     - abstol 1e-10, and 1 TOhm from every node to ground, which gives the powered-down
       blocks a DC path at -40 C (2.75 pA a node at 2.75 V). The deck then reads 3.133 uA at
       ff_wcs_hot against 3.130 uA without the shunts, in 9.3 CPU minutes, and finishes at
       ss_bcs_cold in 8.8 CPU minutes.
     - pd bench at every crossing (doc/crossings.rst). At ff_lowv_hot and fs_lowv_cold the
       deck then stopped with 'Timestep too small' on a clock edge, after a failed step left
       NaN behind. The clock source now has 5 pF at its output, and 0.1 fF from every node
       to ground (cshunt) keeps a step from crossing a cell's switching at once (design
       notes, pd bench at the crossings)
   * - R6
     - The core's output row buses were sized for current from both ends, while the layout
       script's own rule lets the level above meet the core on one side only: 12.6 mA rms
       from one side needs 6.3 um of Metal4 against 3.8 um drawn.
     - medium
     - Every row bus is checked as fed from one end. The output bus is 3.8 um of Metal4 and
       3.0 um of Metal5 tied at every slot, sized from the P1dB record behind the exposed
       pad (26.02 mA rms a drain at ff_hot).
     - the sizing lines of magic.log, which stop make layout on a shortfall
   * - R7
     - The RC view read 0.40 dB less gain than the capacitance-only view already at code 0,
       which the vss drop at code 4 does not explain.
     - low
     - The loss was source degeneration: each lv source column had 7.3 Ohm to the port, on
       two columns with three Via2 each. The sources now take three columns with five Via2
       each. The gap is 0.30 dB, most of it the device generator's own contacts and columns.
       Design notes.
     - terda_core_rc gain bench (gain_step_rc at every corner)
   * - R8
     - CI took 36.8 minutes on a clean clone (244 CPU minutes), over its 30-minute aim. The
       whole bench ran 17 to 18 minutes a corner and the model bench reran the transistors'
       full p1db and oip3 decks.
     - medium
     - The model bench searches the transistors' P1dB from the model's own compression point
       (4 levels instead of 13) and settles its two tones for 40 ns. The whole deck runs on
       the trapezoidal rule at reltol 5e-4 with the carriers from 450 ns, the p1db sweep ends
       past compression, the p1db and stress levels settle for 10 ns, the decks that start at
       full supply use KLU, and the faults run their corners at once. Each bench has a CPU
       budget, printed in the README beside its measured time. Not met: the CI run of 61ef89b
       took 35.6 minutes, with the model bench at ff_hot the last run (design notes, CI over
       30 minutes, a third time; signoff/pending, ci_time).
     - .ci/run on a clean clone (README, CI time)
   * - R9
     - The datasheet and the path model said its parameter defaults were the tt fit; they
       differ from it.
     - low
     - Both now say the defaults are not a fit and point to the fitted table or card.
     - none; documents only
