Design review
=============

The plan was reviewed before any circuit was drawn, and a second reading of the plan and the
specification followed. Each finding that held is kept here with the test or run that now covers it.
Severity is the reviewer's: serious findings would have let a row pass on a wrong figure or a dead part.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - The noise budget was set at 27 C. At ff_hot kT is 19 % higher and the MIM 11 % lower, so the
       budget that gave 66.0 dB at 27 C gives about 65 dB there.
     - serious
     - Budget written at ff_hot (kT/C about 104 uV, OTA under 100 uV). Integrating capacitors kept at
       8 pF.
     - row dr at every corner (noise bench scales the capacitors by the corner's measured MIM ratio)
   * - R2
     - The OTA's noise read only over 450 to 550 kHz misses the fold-over of a 66 to 88 MHz closed-loop
       noise bandwidth sampled at 8 MHz, 12 to 13 dB low.
     - serious
     - The OTA's closed-loop noise in each frozen phase network is integrated over the whole band and
       taken as a variance per sample through the discrete-time transfer to B.
     - noise bench (``benches/ota_noise.sp``), ``tests/test_noise.py`` known-answer cases
   * - R3
     - kT/C summed through each capacitor's own transfer is about 90 uV at 8 pF, not 124 uV.
     - minor
     - Figure corrected; R1 is the reason for 8 pF.
     - row dr, ``ktc_uv`` printed by the noise bench
   * - R4
     - With vcmi at 0.28 vdd and a long PMOS pair, the pair's source would sit above the supply at
       ss -40 C, 1.62 V.
     - serious
     - Input pair L 0.15 um with its bulk on its source, vcmi = 0.22 vdd.
     - ``tail_v`` printed by the ota_ac bench; rows pm and ring_all at ss_cold
   * - R5
     - A tgate with pfet_01v8 has a dead band near 1.06 V at ss -40 C, 1.62 V (about 80 kOhm).
     - serious
     - Tgates use pfet_01v8_lvt; R_on C at most 5 ns from 0.3 to 1.3 V.
     - tgate_ron bench (``ron_max_ohm``, ``ron_c25_ns``) at every corner; row hd3 at ss_cold
   * - R6
     - An AR(2) fit without a constant term reads Q 4.82 for a 10 mV offset on a 0.5 V ring.
     - serious
     - Fit with a constant term, burst sized so that B rings to at least 0.5 V differential.
     - ``tests/test_ringdown.py`` (+10 mV and -10 mV offsets); ``ring_vpk`` printed; row q_trim_mc
   * - R7
     - The trim table read literally put code 8 at 463 kHz, Q 3.97.
     - minor
     - Fixed part 0.84 of nominal, LSB 2 % of nominal, code 8 exactly nominal.
     - row ring_tt; ``tests/test_trim.py`` at 465 kHz and 535 kHz
   * - R8
     - A tone that starts at full amplitude leaves its natural response at -68 to -75 dBc after 16 us.
     - minor
     - The tone ramps in over its first 4 us. Its test shows that the ramp leaves about -73 dBc, not
       below -80 dBc, because the envelope still settles with the 3.2 us time constant. That is below
       both HD3 rows, so the 16 us settle is kept.
     - ``tests/test_tone.py`` on a linear response with the bench's envelope; with the Hann window of
       N2 the remnant reads -105 dBc and the -80 dBc case, a listed miss until then, passes
   * - R9
     - 0.7 mA gives 25 V/us a side, not the 40 V/us first asked for.
     - minor
     - Budget restated as 25 V/us a side into 7.1 pF.
     - rows ring_all and hd3 at ss_hot

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - S1
     - The trim bench chose new codes at each corner, so a die trimmed once and then heated could drift
       out of limits and still pass.
     - serious
     - Codes are chosen once per process and mismatch sample at 1.8 V and 27 C, then held for the
       confirming ring-down at the corner's own supply and temperature.
     - trim bench (``isebiq/trimbench.py``), rows f0_trim, q_trim, q_trim_mc
   * - S2
     - The start-up row timed the current to 95 % of its own final value, so a generator stuck at zero
       current passed.
     - serious
     - The supply ramps from 0 V with all nodes discharged, once fast and once slow, and the time is to
       95 % of the conducting-state current from a forced operating point; a current that never gets
       there voids the run.
     - startup bench, row startup; planted fault ``tests/faults/bias_startup_open.patch``
   * - S3
     - The output is valid in one phase only and no pin said which.
     - serious
     - p1 is high while clk is high, and bpp/bpn are valid at clk's falling edge. The benches sample B
       at the clk pin's falling edges.
     - ``isebiq/benchpost.py`` and ``tests/test_benchpost.py`` (p1 and p2 values swapped); row
       clk_polarity; the port table of the README
   * - S4
     - Phase margin was defined for one OTA, but int_lp's OTA sees a lighter load in its phase o.
     - serious
     - The ota_ac bench runs both integrators in both phases with their own capacitors and loads and
       reports the lowest margin.
     - ota_ac bench (``pm_deg``, ``cm_pm_deg``), rows pm and cm_pm

Review of the first landing
---------------------------

The first cut on transistors was read and measured as a whole (netlists, schematics, benches, measurement
code, internal waveforms, a probe of each noise path, a fifth corner), and the revised plan was read once
more for faults between its parts (P1 to P4).

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - N1
     - The noise bench gave the OTAs' phase-o noise a transfer of zero. An error gated into int_bp's
       summing nodes in phase o reached B with a gain of 7.0 at 510 kHz, so dr read 67.5 dB where it
       was 65.35 dB at ff_hot.
     - serious
     - Four terms, each through its own transfer: branch kT/C, phase-e OTA noise frozen at the output,
       phase-o OTA noise at X integrated like a branch charge, and C25's X-switch freeze. The bench reads
       every capacitor from the netlist. Quieter fold sinks (res_high_po degeneration), output MIMs that
       narrow the OTA's noise bandwidth and a 1.30 capacitor scale close the row.
     - row dr at every corner; probe bench and row noise_probe (gain over prediction, both phases, tt);
       ``tests/test_noisebench.py`` (Monte-Carlo recursion, fails with phase o at zero)
   * - N2
     - The tone's rectangular DFT took the start transient's leakage, -67 to -69 dBc in bin 12 at any
       amplitude, so hd3 was judged on the bench's floor.
     - serious
     - Hann window on the 64 coherent samples, fundamental from bins 3 to 5, HD3 from bins 11 to 13.
     - rows hd3 and hd3_stretch; ``tests/test_tone.py`` (remnant plus a known cubic, a quadratic term,
       each within 0.5 dB)
   * - N3
     - Unselected trim units floated, went below ground and leaked into int_lp's summing node, so the
       gain crept with a 10 us time constant.
     - serious
     - Every unit's plate goes to vcmi through a second switch when its bit is clear; bottom plates on
       the driven side.
     - ring-downs at codes 0/0 and 15/15 at tt and ff_hot (``doc/design_notes.md``); rows f0_trim and
       q_trim_mc
   * - N4
     - OTA headroom was read only at the operating point; in the clocked run the top sources and sinks
       sat 17 to 55 mV above vdsat at ss_cold.
     - serious
     - A clocked bench reads, at every phase end of a 1 Vpp tone, the settling of both outputs and the
       least Vds - Vdsat of every current source.
     - ota_settle bench, rows ota_settle, ota_headroom and ota_settle_swing at every corner
   * - N5
     - C25, C13, Cf and the references' decoupling were single MIMs of 39 to 71 um, which the kit's
       generator cannot draw, and a layout of units would not match the schematic's ratios.
     - serious
     - One 10 x 10 um unit for every ratio-critical capacitor, repeated in the schematics; decoupling
       of 25 um plates.
     - ``isebiq/noisebench.py`` counts the units; lvs:int_bp in ``signoff/int_bp.toml``
   * - N6
     - At ff_cold the clock lag was 0.39 ns and the non-overlap 1.52 ns.
     - minor
     - ff_cold is locked; the lag comes from a res_high_po and MOS-capacitor RC.
     - rows clk_lag_min, clk_lag_max and clk_nonoverlap at five corners; ``make crossings``
   * - N7
     - The tone started at 1 us and the burst at 2.09 us, before the outputs' common mode had settled.
     - minor
     - Stimuli start after 8 us.
     - ``benches/ringdown.sp``, ``benches/tone.sp``, ``tests/test_benchpost.py``
   * - N8
     - Scripts typed out the schematics and OTA decks, several devices carried no reason, and p1b, p2b
       and the bias lines had no wire-load estimate.
     - minor
     - The .sch files and decks are the sources; reasons beside every device; the missing estimates sit
       in ``spice/isebiq.spice``.
     - reading
   * - N9
     - 0.4 ns after p1 falls, the p1d tgates' charge moves bp by 54 to 166 mV differential.
     - minor
     - Harmless inside the macro; the output's valid window against clk goes into the datasheet.
     - ``doc/datasheet.md`` (output timing, from ``make timing`` on a whole run)
   * - P1
     - Noise and power did not close together: scaling the capacitors 1.5 times with the first cut's
       sink rule cost about 6.1 mW.
     - serious
     - A worksheet set the tail from settling at ss_hot, the sinks' noise at the headroom they have, and
       the scale; the fold sinks' noise was halved by degeneration at no current.
     - ``doc/ota_worksheet.md``; rows dr and power
   * - P2
     - Ideal wire-load estimates inside the leaves would fail LVS of the drawn int_bp.
     - serious
     - Leaves hold only kit devices; estimates sit beside each instance in the hand-written levels, and
       int_bp, now drawn, has none: every configuration simulates its extraction.
     - lvs:int_bp in ``signoff/int_bp.toml``; the planted fault ``tests/faults/int_bp_bank_unit_side.patch``
   * - P3
     - As N6, found by hand before the run.
     - serious
     - As N6.
     - as N6
   * - P4
     - A two-amplitude subtraction would read a quadratic term 3.5 dB low and cancel an
       amplitude-independent one.
     - serious
     - The Hann window of N2 instead.
     - as N2

Review of the drawn int_bp
--------------------------

The landed macro with int_bp drawn was run in CI on a clean clone and read as a designer would: the
circuit with operating points at five corners, the layout (script, extraction, GDS), and the measurements
with the model. The rows below are the findings closed so far, with one found later (H1), which closes
the line order (L2) and the input common mode (F1) too. The layout's supplies and X paths (L1, L3, Q2),
the bias and size-reason repairs (F2 to F4), the macro's layout plan (Q3, Q4) and the schematics' drawing
(S1) are still open and are not covered here yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - C1
     - A clean-clone CI took 3,151 s on 8 cores and 19,397 CPU-seconds, which a 2-core machine cannot
       finish inside CI's 120 minutes.
     - serious
     - The extraction's parallel fingers merged, the common mode preset by initial conditions with stimuli
       from 2 us, one clocked run for the tone, settling and headroom, and each step ceiling set from a
       run at half the step.
     - the README's CI time in wall and user time, with its table of bench, runs and CPU-minutes
   * - Q1
     - The levers in the plan could not reach its budget, and sharing results between benches is ruled out.
     - serious
     - The finger merge was measured first (292 transistors into 103; the tt ring-down in 105 s against
       164 s, f0 within 0.001 %). No bench shares results, and no row, corner or sample was dropped.
     - ``tests/test_fingers.py``; lvs:int_bp matches the merged netlist; ``doc/design_notes.md``
   * - L4
     - Magic extracts about 9.5 fF between the plates of each MIM unit, which the kit's model already
       holds, so every unit reads about 4.6 % high in extracted runs.
     - minor
     - No design change: ratios of units are unchanged and kT/C reads about 0.1 dB optimistic.
     - reading
   * - M1
     - The noise probe was labelled extracted but was built from spice/int_bp.spice, and predicted from
       the same schematic.
     - minor
     - The probe adds its sources at the input pair's gates inside the netlist's extracted int_bp and
       predicts from the extraction's MIM units; a netlist without exactly one pair a side fails.
     - row noise_probe; ``tests/test_probebench.py``
   * - M2
     - HD3 was measured at 1.28 to 1.30 Vpp, and hd3_swing had no maximum.
     - minor
     - The tone drives B to 1.00 to 1.05 Vpp (locked hd3_swing); HD3 against swing from 0.5 to 2 Vpp at
       tt and ss_hot comes from ``make hd3-swing``, outside CI.
     - row hd3_swing at five corners; ``doc/hd3_swing.md``
   * - M3
     - settle.py took int_bp's Vdsat from int_lp's twin devices, in the opposite phase and at another
       common mode.
     - minor
     - Each current source's Vdsat comes from an operating-point run of the OTA at the corner and bias,
       and its node voltages by net name from the clocked run.
     - row ota_headroom; ``tests/test_settle.py``, ``tests/test_tonebench.py``
   * - M4
     - tests/test_ota_benches.py skipped its tests when ngspice was missing.
     - serious (rule)
     - The skip marker is gone; a missing ngspice fails.
     - pytest
   * - M5
     - C25's X-switch charge was counted as a branch charge, 46.7 of 146.3 uV at ff_hot, where most of it
       recombines.
     - minor
     - A third probe case moves a charge from X onto C25's X plate as p1 opens and reads the share that
       stays (0.0094 at tt). The estimate takes a share of 0.05, which a project row holds.
     - row probe_switch_share; ``tests/test_noise.py`` (charge recursion); ``tests/test_noisebench.py``
   * - Q5
     - Headroom could not be read once both OTAs are extracted, because extracted devices are renumbered
       and merged fingers rename them again.
     - serious
     - As M3: saturation voltages from the OTA's own operating point, node voltages by net name, under
       either a schematic's or an extraction's naming.
     - row ota_headroom; ``tests/test_settle.py``
   * - H1
     - HD3 -54.5 dBc at ff, 1.62 V, 85 C, input at vdd/2 - 0.2 V.
     - serious
     - Joiners ordered by hand with vss shields; tail and top fingers as in the schematic; Cin's input
       plates shorted together in p2.
     - hd3_cm_low, hd3_cm_high, cm_step
