# Design notes

Each entry is a failure met while building Isebiq: what failed, why, and what was done about it.

## Ramped tone start leaves a -73 dBc remnant

The tone bench ramps its input in over 4 us and captures after 16 us. Run through the biquad's own
recursion, this leaves the decaying natural response at -73 dBc in bin 12 of a rectangular DFT, not below
-80 dBc as planned, because the resonator's envelope settles as a first-order lag (tau 3.2 us) whatever the
ramp. On transistors the review of the first landing read the same leakage at -67 to -69 dBc at every
amplitude, so hd3 was judged on the bench's floor. The capture is now Hann-windowed, with the fundamental from bins 3 to 5 and HD3 from bins 11
to 13. The remnant then reads -105 dBc, and `tests/test_tone.py::test_ramped_start_below_80_dbc`, kept as
a listed miss until then, passes. At tt the same capture reads -91.0 dBc windowed against -69.1 dBc plain
(tone bench, schematic).

## Noise estimate read 62 dB with frozen noise taken as integrated

The first noise bench put the OTAs' phase-e noise and C13's reset charge into the integrators' states, as
if each were a branch charge. That gave kT/C 110 uV, OTA 250 uV and a dynamic range of 62.2 dB at tt
(noise bench, schematic). Both noises are frozen at the output at the end of phase e, and C13 hands its
charge back to C25 in the next phase e, so they are never integrated. They reach the loop only through the
branches that sample the output (Cd and Cf2 for B, Cf1 for L), a transfer 2 sin(pi f/fs), about 0.39, times
the state's at f0. With that model (`noise.read_transfers`, checked against a Monte-Carlo run of the
recursion in `tests/test_noise.py`) the same run gives kT/C 84 uV, OTA 97 uV and 68.8 dB.

## Q code moves f0 the other way

The exact pole equation gives an f0 shift of about 0.04 % a Q code step, in the opposite sense to Q, not
0.3 % a step. `isebiq/trim.py` solves the pole equation directly, so the code choice does not depend on
the rule of thumb.

## OTA gain of 35 dB in the first cut

The first folded cascode had its current sinks near triode (Vds 0.17 V) and cascodes at L 0.15 um, and
gave 35 dB. The sinks went to L 1 um at 0.25 V, the cascodes to L 0.3 um and the input pair to L 0.18 um,
which gave 56.9 dB at tt (ota_ac bench, schematic).

## Input pair at L 0.15 um lost its operating point at ss_cold

With W 160 um and L 0.15 um the operating point failed at ss_cold and the gain fell to 51.8 dB at ss_hot.
The pair went back to L 0.18 um at W 160 um, which keeps 0.25 V across the tail at ss_cold.

## ss model error on a long, narrow pfet

A pfet of W 0.42 um, L 20 um stopped the ss model with a fatal error (Pclm not positive). The start-up
pull-up uses L 10 um instead.

## Bias generator stuck at zero current

The first start-up device fed vbn from vbp. With no current, vbpc stayed high and kept the PMOS cascodes
off, and feeding vbn from vdd still left vbnc waiting for vbp. A second device now pulls vbp down, and
both are driven by the start-up node, which turns off once vbn is up (startup bench, every corner).

## Loop-gain bench: operating point and phase read wrongly

The common-mode servo that biases the broken loop diverged (cmfb at 862 V) with a gain of 1000 and no
nodeset, so it now has a nodeset and a gain of 100. Leakage of the off CMFB switches into a 1 TOhm bias
path pulled the replica OTA to a rail, so that path is 10 MOhm. The DC path's high-pass made the CM loop
gain rise through unity near 17 Hz, so the margin is read at the falling crossing, and cph() started
360 degrees off in the p2 configurations, so the phase is wrapped into (-270, 90].

## .noise refused the supply as its input

.noise needs an input source with an AC value, and the supply had none. The noise deck names a separate
reference source.

## Tgate on-resistance at ss_cold

A tgate of nfet 16 um and pfet 48 um measured 611 Ohm at ss_cold near 0.9 V, where both devices are weak,
against 563 Ohm in a first sweep with fewer fingers. The pfet went to 56 um, for 543 Ohm (tgate_ron bench).

## Clock non-overlap and delayed-phase lag

The first non-overlap was 0.97 ns at tt because the feedback path was short, so the feedback pair went to
L 1.5 um (2.36 ns at tt). The delayed phases first took their lag from long-L pfet stages, which spread
from 0.41 ns at ff_hot to 0.80 ns at ss_cold, since pfet_01v8 has little overdrive at 1.62 V and -40 C.
Two long-L nfet stages now set the lag, and the p driver was resized to even the rise and fall lags.
Hot slow nfets then reached 1.07 ns at ss_hot, so their L was cut to 1.95 and 1.55 um. The lag is now
0.51 to 0.99 ns over the corners (clkgen bench), inside the 0.5 to 1 ns window with thin margins.

## Clock lag spread past its window at ff_cold

At ff (1.98 V, -40 C) the delayed phases lagged by 0.39 ns against the 0.5 ns floor, and at ss_hot by
0.99 ns against the 1 ns ceiling: two long-L nfet stages spread 2.5:1 over the five corners. A
res_high_po and MIM RC alone spreads 1.8:1, because res and cap move together (0.55 ns at ff_cold to
0.99 ns at ss_hot for 3.6 kOhm and one 10 um unit), and the gates behind it added another 0.26 to 0.79 ns,
so the first RC version read 0.63 to 1.44 ns. Three changes closed it. The MIM went to a pair of MOS gate
capacitors, whose thicker oxide at ss offsets the resistor's high corner. The small stage that drove the
two final drivers went from 2/5 um to 6/15 um. The pfet of the inverter after the RC went to 1.7 um, which
sets its threshold so that the rise and fall lags match. The lag now reads 0.55 to 0.97 ns and the
non-overlap 1.71 to 3.64 ns (clkgen bench, five corners, schematic). The margins are thin at both ends.

## Unselected trim units floated

An unselected bank unit's switched plate was left open. The review of the first landing found that it followed the output through its MIM, went
below ground at start-up and leaked through its switch's junction into int_lp's summing node, so the gain
crept with a 10 us time constant. Every unit's plate now has a second nfet_01v8_lvt switch to vcmi, driven
by the code's complement made inside the cell, and the MIM's bottom plate sits on the driven side. With
both codes at 0 and at 15 the ring-down reads 538.3 kHz, Q 6.54 and 464.0 kHz, Q 4.11 at tt, and 537.7
kHz, Q 6.55 and 463.3 kHz, Q 4.17 at ff_hot (ring-down deck with the codes changed, schematic), within
0.2 % of each other in f0.

## Capacitors too large to draw

C25 was one 63 um MIM, and the kit's generator stops at 30 um. Every ratio-critical capacitor is now a
count of one 10 x 10 um unit (about 208 fF): C25 50 units, C13 and Cf 19, Cin 4, and Cd 3 units plus two
2.62 um units, with the Q bank's 2.62 um units beside it. Rounding the counts moved k from 0.3826 to 0.380
and f0 at codes 8/8 from 498.0 to 494.4 kHz at tt, which trim takes up. The references' decoupling is
eight 25 um plates a node.

## Leaf estimates moved out of the leaves

The wire-load and bottom-plate capacitors were ideal elements inside the leaf schematics, which LVS of a
drawn int_bp refuses. They now sit beside each instance in the hand-written levels. Estimates on nets
inside a leaf (the OTA's tail and fold nodes, the CMFB's refresh plates, the clock generator's inner
stages) had no place left and were dropped; each is a few fF against device junctions of tens of fF.


## Dynamic range 64.4 dB once every noise term was counted

With the phase-o OTA noise and C25's switch term counted, the first cut scaled to the 10 um units read
64.38 dB at ff_hot and 65.80 dB at tt (noise bench, schematic). Longer sinks alone did not help: at the
OTA's noise bandwidth the kit's nfet shows about 2.3 times the pfet's channel noise for the same gm,
whatever the L. Sinks at a higher overdrive pushed the fold node up, and the output's low side reached
0.51 V at ss_hot against 0.41 V. What closed it was res_high_po degeneration of the fold sinks (60 to 90 mV,
half the sinks' noise), current moved from the top sources into the tail (34 units of tail, 6.5 of top
source), and 1.96 pF of MIM on each OTA output, which narrows the noise bandwidth mostly in phase o. The
noise bench now reads 67.59 dB at ff_hot. The worksheet (`doc/ota_worksheet.md`) keeps the steps.

## OTA GBW under its 60 MHz budget at ss_hot

The gain-bandwidth product at 2 MHz reads 55.7 MHz at ss_hot (ota_ac bench, int_bp's wire loads from its
extraction, bias_gen's diode at W 7.4), against the project's 60 MHz row. bias_gen is a constant-gm
reference, so the OTA's gm goes as 1/R of res_high_po while the load is MIM, and the product falls where both
are high (ss_hot, and ff with res and cap high in `make crossings`). Three attempts are recorded:

| attempt | ss_hot GBW | what failed |
|---|---|---|
| first cut, 0.7 mA tail | 48.7 MHz | the row |
| output MIMs left off | 62.4 MHz | dr fell to 65.9 dB at ff_hot |
| bias_gen's diode M4 (and its copies M13, M17) from W 8 to W 6.8, unit current 22 to 27 uA at tt | 61.3 MHz | HD3 at ss_hot fell from -81.9 to -64.7 dBc, and ff_cold's loop bench found its outputs at the rail |

The third attempt met GBW, power (5.43 mW at tt), settling (0.040 % at ss_hot), headroom (61 mV at ss_cold)
and dr (67.6 dB at ff_hot) in `signoff sim` runs with int_bp extracted, but the clean-clone run of the whole
configuration showed the cost: hd3_stretch missed at ss_hot, ss_cold and ff_hot, and ota_ac gave no value at
ff_cold. The figure is the product at 2 MHz, because the switches' on-resistance flattens the loop gain above
about 20 MHz and moves the unity crossing away from the OTA's own bandwidth. Settling, the figure that the
budget stands for, is judged by the ota_settle row; the next section sets the bias from it.

## Settling missed at ss_hot once int_bp was extracted

With the diode back at W 8, the clean-clone run of the whole configuration read ota_settle at 0.105 % at
ss_hot against its 0.1 % row (int_bp's OTA; int_lp's read 0.041 %). The schematic had read 0.060 % there. The
extraction adds 155 fF of wiring at each X node and 252 fF of fringe between C13's plates, and C13 hangs on X
in phase e, so X carries about 0.4 pF more than the schematic gave it. That lowers the feedback factor and
slows the phase-e step (figures from `isebiq/modelbench.py`'s wiring read of the extracted netlist). Most of
it is C13's own plate fringe, which comes with its 19 units wherever they sit; shorter X straps could trim the
155 fF of wiring, which was not tried. The bias sets the current, and with it both the settling and the
headroom that HD3 needs at 1.62 V, so three widths of the diode were run at ss_hot on the same tree (`signoff
sim` of ota_settle and of tone, int_bp extracted):

| M4, M13 (M17 half) | unit current at tt | ota_settle, ss_hot | HD3, ss_hot |
|---|---|---|---|
| W 8 | 22 uA | 0.105 % | -81.9 dBc |
| W 7.4 | about 24 uA | 0.067 % | -75.2 dBc |
| W 7.0 | - | 0.048 % | -68.2 dBc |

The design takes W 7.4. Its unit current is read from bias_gen's supply current in the startup bench at
tt, 113.1 uA against 102.3 uA at W 8. At W 7.4 the same tree's runs read HD3 at -75.6 dBc at ss_cold and
-81.2 dBc at ff_hot, power 4.86 mW at tt, the OTA's tail headroom 0.260 V at ss_cold (row 0.25 V), the least current-source
headroom in the clocked run 57.7 mV at ss_cold, and a
gain-bandwidth product of 55.7 MHz at ss_hot, so ota_gbw stays pending.

## The first gain fault stopped a corner's run instead of failing the gain

The first planted gain fault drew bias_gen's vbnc diode M10 at W 8 in place of W 4. It cut the OTA's gain to
43.4 dB at tt, but at ss_cold the ota_ac deck gave no value (at W 7, run here as well, it found no unity
crossing there: the outputs had left their operating point), so the ota_gain row
read "not measured" rather than failed, and signoff did not count the fault as caught. A fault must move a
row's figure at every corner. The fault now draws ota_fc's nmos cascodes at L 0.15: the deck measures at all
five corners and the gain falls to 42.4 dB at ff_hot (`tests/faults/ota_cascode_min_length.patch`).

## Bias start-up stuck behind the sinks' gate capacitance

With 16 pF of fold-sink gate on vbn, the startup bench ran to the end of its window at tt, ss_cold and
ff_hot. bias_gen's start-up device only fires once vbn falls below about 0.66 V, and the large gate load
held vbn at its starting value. A 10 kOhm res_high_po (R3) from vbn to the sinks' gates isolates them;
start-up now reads at most 1.31 us (ss_cold).

## Settling read through the clock edge

The first settling readout gave 0.15 % at ss_hot, all of it the clock edge coupling into the output at
the phase's end. The readout now stops 0.2 ns before the clock falls through 95 %.

## KLU stalled the ring-down at tt

With `option klu` the ring-down at tt lost its operating point and the transient's own start did not
finish in 30 minutes; the other corners ran. The default solver takes true gmin stepping to a good
operating point, so the decks do not use KLU.

## The drawn int_bp's f0 row judged on the schematic

With int_bp's layout listed in signoff/int_bp.toml, a clean-clone run passed DRC and LVS, and the trim bench
on the extracted int_bp read 497.95 to 502.04 kHz after trim at the five corners. signoff still failed the
row as "met on the schematic", because the trim bench's cell list also names the leaves that int_lp and the
rest of the macro use, and those have no layout. The configuration went back to no layout for one commit.
Fix: the trim bench of signoff/int_bp.toml lists int_bp alone, so its netlist is the extraction, and takes the
other leaves from `build/xschem/leaves.spice`, which `make netlist` writes from xschem's netlists
(`python3 -m isebiq.trimbench --leaves ...`). A `signoff sim` of that bench at tt then read 497.95 kHz and
judged the row on the extraction ("met", no longer "met on the schematic").

## The model's defaults came from a run the project does not keep

The typical values in `model/isebiq.sv` took the OTA's input capacitance (0.76 pF) from an `.ac` run of
ota_fc alone that is not a project bench, and one C13 and one Cf for both integrators, typed from unit
counts. With those defaults the model rang at 493.565 kHz and Q 4.9874 at A = 585, against 492.727 kHz and
Q 5.049 from the model bench at tt. Cause: the defaults were written before the model bench and the
extraction existed. Fix: the package `isebiq_tt` now holds the model bench's own figures at tt (clean-clone
run at commit 422a8c0), split per integrator, and the self-checking bench rings within 0.002 % of that bench
with them. The bank law moved into the same package, so the LDI twin no longer carries its own copy.

## Every whole-biquad bench waited 8 us for the common mode

The ring-down, tone, probe and power benches started their stimuli at 8 us, because the outputs began at
vdd and took that long to settle. ngspice's operating point leaves the summing nodes, C25's plates in p2
and the CMFB nodes floating, and the gmin path sets them near 0 V. A tt ring-down saving every such node
showed the outputs at 1.74 V and vcmo pulled up to 1.39 V through the switched capacitors at the start,
the output common mode within 10 mV of its level only after about 7 us, and vcmo settling last. The fix is
in the benches, not the macro: benches/harness.spice holds those nodes at their settled tt levels, as
fractions of vdd, for the operating point only (`.ic` without `uic`). In the same run the common mode then
starts within 30 mV of its level and is within 6 mV by 1 us, so the stimuli start at 2 us. The ring-down at
tt reads 492.664 kHz and Q 5.0386 against 492.663 kHz and 5.0385 with the 8 us wait.

A new bench shows that the macro gets there by itself. benches/powerup.sp ramps the supply from 0 V in 1 us
with every node at 0 V and no preset, and `isebiq/powerup.py` times the common mode of both integrators'
outputs at both phase ends to within 10 mV of its settled level: 3.56 us at tt and 3.81 us at ss_cold
(`signoff sim ... powerup`, int_bp extracted). The project row powerup_cm holds it under 10 us at every
corner. The settled levels match the preset ones within 0.3 mV. They also show int_bp's output common mode
69 mV under vcmo at the end of p1 and 27 mV under it at the end of p2 at tt, which the repair of int_bp's
wiring takes up.

## Merged fingers in the extracted int_bp

Every whole-biquad bench simulates int_bp as Magic extracts it, and Magic writes each finger as its own
device: 292 transistors. `make merged` runs `signoff extract` and then `isebiq/fingers.py`, which merges
each group of parallel devices (same model, l, finger width, gate and bulk, drain and source on the same two
nets) into one device with the summed w, nf, ad, as, pd and ps, and no instance m. Shorted dummies, MIM
units and wiring capacitors are kept as they are. The result, `build/layout/int_bp.merged.spice`, is int_bp's
`extracted` netlist in both configurations, and signoff's LVS matches it against the schematic. It holds
103 transistors.

| ring-down at tt, int_bp extracted | transistors | wall time | f0 | Q |
|---|---|---|---|---|
| Magic's netlist | 292 | 164 s | 492.664 kHz | 5.0386 |
| merged netlist | 103 | 105 s | 492.661 kHz | 5.0390 |

The kit bins its models by w/nf only in ngspice's hsa compatibility mode, which signoff sets. Without it a
merged device falls into a wider bin, and a test device carried 43 % less current. The kit's corner shift
of the threshold scales with the total w, so at ss and ff the merged 0.15 um switches see about 3 mV less
shift than their fingers would, and the other devices under 0.6 mV (by hand from the model files, not
simulated). For the nfet_01v8 groups the mismatch spread comes out 1 to 3 % smaller by the same reading.
The planted layout fault is still caught, because LVS extracts the GDS itself.

## C25's switch charge recombines, and the noise probe ran on the schematic

The noise bench counted the charge that C25's X switch freezes as p1 opens (kT C25 C13 / (C25 + C13)) as if
it were a branch charge, 46.7 of 146.3 uV at ff_hot. The switch only moves the charge: q stays on C25's X
plate and -q on X, and the next phase e joins them again. In phase o, X settles at -q / (C13 (1 + A) + Cb),
so the branches carry Cb times that away, and the state keeps q Cb / (C13 (1 + A) + Cb) (`noise.switch_share`,
checked against the charge recursion in `tests/test_noise.py`). That is 0.003 at the OTA's small-signal gain
of 589.

The probe bench checks the path with a third case: a charge moved from X onto C25's X plate through bench
capacitors, after p1 falls and before p1d does, read at B with the same forced-response fit. On the
extracted int_bp at tt, 0.95 % of a charge kept whole reaches the state, three times the charge equations'
figure. The OTA's gain read as Y over X at the end of phase o in the same run is about 210, not 589, which
accounts for most of it. So the estimate takes a bound, a share of 0.05, and the project row
probe_switch_share holds the measured share under it. The term falls to about 2.3 uV at ff_hot.

The probe itself used to be built from spice/int_bp.spice, which has no wire loads. It now puts its gated
sources at the input pair's gates inside the extraction that the bench's netlist holds, and predicts from
the extraction's MIM units. The phase-o error reads 1.05 of its prediction (the branch plates' wiring,
about 215 fF, which the MIM-only prediction leaves out) and the phase-e error 1.00.

The OTA's in-circuit gain of about 210 at the end of int_bp's phase o, against 589 in the frozen network at
1 kHz, is not explained yet. It was read in one probe run at tt and is left for the repair of int_bp.

## Two clocked benches ran the same circuit

The tone bench (HD3 at a 1 ns step over 32 us) and the ota_settle bench (settling and headroom at 0.25 ns
over 22 us) simulated the same macro with nearly the same tone, about a third of CI between them. They
are now one command bench, `tone` (`isebiq/tonebench.py`): an operating point of the OTA with bias_gen and
cm_ref at the corner, then one clocked run that gives HD3, the output swing, the gain at 500 kHz, both
OTAs' settling, the current sources' headroom and int_bp's output common mode at each phase end, all over
the same 64-sample capture. The drive went from 0.3 to 0.238 V a side, so B swings 1.017 to 1.032 Vpp
(tt, ss_hot, ss_cold and ff_cold runs), inside the locked 1.00 to 1.05 Vpp, where the old tone read 1.28
to 1.30 Vpp.

The headroom used to take int_bp's saturation voltages from int_lp's twin devices, in the opposite phase.
It now takes every current source's Vdsat from the OTA's own operating point at the corner (`benches/ota_op.sp`,
inputs at vcmi, outputs held at vcmo, a bench servo on cmfb), and the node voltages by net name from the
clocked run, under a schematic's name (xota.tail) or an extraction's (xota_tail). In ota_fc, M7 and M13
are the degenerated fold sinks and M8 and M14 the CMFB sinks; the cascodes M5, M6, M11 and M12 are not
judged, as before. The Vdsat is the operating point's, not each phase end's, which matters most for M8 and
M14, whose gate follows cmfb. The least margin reads 95.25 mV at tt against 95.5 mV from the old bench,
and 57.47 mV at ss_cold against 57.7 mV.

The step ceiling came from runs at half the step. With the stimulus at 8 us, 1 ns held every figure
within a tenth of its margin against 0.5 ns. With the stimulus moved to 2 us, 1 ns read settle_pct
0.0235 % at tt against 0.0073 % at 0.5 ns, more than a tenth of the margin to 0.1 %, while 0.5 ns against
0.25 ns moved it from 0.0073 to 0.0035 % at tt and from 0.0648 to 0.0647 % at ss_hot. The bench runs at
0.5 ns (tone bench, int_bp extracted, `signoff sim ... tone --at tmax=...`).

## Step ceilings of the other whole-biquad benches

Each step ceiling was set as the coarsest that moves its figures by less than a tenth of their margins,
shown by a run at half the step, at tt with int_bp extracted, from the CI run at commit 129b777 and half-step
runs of its own decks under signoff's ngspice settings. The ring-down (and with it the trim and the model
bench) went from 10 to 20 ns: f0 moved 0.002 % and Q 0.04 %, and 40 ns ran no faster (130 s against 124 s
on Magic's unmerged netlist), because the solver's own error control sets the step there. The power bench
went from 1 to 20 ns (0.0003 mW against 10 ns), the power-up bench runs at 20 ns (the same t_cm_us as at
10 ns), and the probe at 20 ns (the phase-o and phase-e gains within 0.1 % of the 10 ns run, the charge
case's share 0.0094 against 0.0102). The clock generator's bench stays at 20 ps: against 10 ps its lags and
non-overlap moved under 1 ps at ff_cold, while 40 ps moved the greatest lag by 3.1 ps at ss_cold, nearly a
tenth of its 34 ps margin.

The first half-step runs of the ring-down, power, power-up and probe benches were started by hand without
signoff's start-up file, so ngspice ran without its hsa compatibility mode. With merged fingers that mode
decides each device's size bin, so those comparisons were repeated under signoff's settings, and the
figures above are from the repeats.

## CI took 53 minutes and 323 CPU-minutes

With int_bp drawn, a clean-clone CI took 3,151 s and 19,397 CPU-seconds on 8 cores, past the 30-minute aim
and more than a 2-core machine can finish in CI's 120 minutes. The trims (30 ring-downs at about 5.2
CPU-minutes each) took about half, the settling bench (0.25 ns steps over 22 us) a fifth and the tone
(1 ns over 32 us) a sixth, and every whole-biquad run spent 8 us waiting for the common mode. Four changes,
each measured at tt with int_bp extracted and described in the entries above:

| lever | measured |
|---|---|
| parallel fingers merged in int_bp's extraction | ring-down 105 s against 164 s, f0 and Q within 0.01 % |
| common mode preset by initial conditions, stimuli from 2 us | ring-down 16.4 us instead of 22.4 us of simulated time, probe 6.2 instead of 12.2 us, tone 26.2 instead of 32.2 us, power 3 instead of 5 us |
| ring-down step ceiling 20 ns instead of 10 ns | 124 s against 185 s (unmerged netlist) |
| one clocked run at 0.5 ns for the tone, settling and headroom rows | 5.7 CPU-minutes a corner |

The clean-clone CI at commit 129b777 then took 1,199 s and 7,279 CPU-seconds (121 CPU-minutes), with every
row, corner and mismatch sample of the earlier run. The README keeps the table of bench, runs and
CPU-minutes.

## HD3 at -54.5 dBc at ff, 1.62 V, 85 C with the input common mode off vdd/2

The specification's hd3 row binds over 1.62 to 1.98 V, and the datasheet allows an input common mode of
vdd/2 +- 0.2 V, but the five corners put ff at 1.98 V only and the tone bench drove the input at vdd/2.
At ff with 1.62 V and 85 C, codes 6/10 (the trim's at ff) and 1.00 Vpp out, HD3 read -54.5 dBc with the
input at vdd/2 - 0.2 V, -60.0 dBc at vdd/2 and -68.4 dBc at vdd/2 + 0.2 V (tone bench, one `signoff sim`
run each, int_bp extracted). The rows hd3_cm_low and hd3_cm_high now hold that corner.

Three causes took the headroom of int_bp's NMOS cascodes there, all of them moving its output common mode
down:
- The layout script placed its joiners in alphabetical order, so p1 ran 0.4 um from cmfb for 207 um
  (21.5 fF). Each p1 edge kicked cmfb, and int_bp's output common mode dipped about 40 mV in every p1.
- The layout drew the OTA's tail and top sources with 17 and 20.8 um fingers, where the schematic has
  8 um. With the schematic's bias_gen setting vbcm, the drawn OTA needed cmfb 27 mV lower than the
  schematic's (an operating-point deck of ota_fc at this corner with each device group given the drawn
  finger count: the tail alone 17 mV, the top sources 7 mV). A switched-capacitor CMFB sets the output
  common mode at vcmo + (cmfb - vbcm), so that offset reached the output whole.
- Cin's input plates were reset to vcmo each in p2, so every cycle they carried Cin (vcm_in - vcmo) into
  vcmo. cm_ref's divider then moved vcmo by 0.24 of the input's offset (738 mV at vdd/2 - 0.2 V, 835 mV at
  vdd/2 + 0.2 V), and both CMFBs took the outputs with it. The resets of C13, Cd and Cf1 carried int_bp's
  own offset into vcmo the same way.

The joiners and the lines beside the rows now stand in tables written by hand, with vss between the clocks
and every analog line (p1 to cmfb 1.2 fF, bpp and bpn to cmfb 55.5 and 55.7 fF, to vcmi 16.8 and 17.1 fF in
the extraction). The tail and top sources are drawn with the schematic's 8 um fingers. Cin's input plates
are shorted to each other in p2 by one tgate in each half's row, so the input's common mode brings no
charge to X or to vcmo. With the three changes the same runs read HD3 -82.2 dBc at vdd/2 - 0.2 V and
-83.0 dBc at vdd/2 + 0.2 V, int_bp's output common mode 0.793 and 0.799 V at the end of p1 against vdd/2 of
0.81 V, and its step between the phase ends under 0.1 mV. At tt the tone reads -100.6 dBc with the output
common mode at 0.905 V in both phases. The row cm_step holds that step under 10 mV at every corner.

## The OTA loop bench lost its operating point at ff_cold once Cin's plates floated

With Cin's input plates shorted to each other in int_bp's phase-o network, the pair had no DC path in the
frozen loop deck (`benches/ota_loops.spice`), since the tgate's junctions leak almost nothing at -40 C. At
ff_cold every gmin and source step failed, ngspice fell back to a transient operating point, and the
phase-e loop of the same deck found no unity-gain crossing, so pm, cm_pm, ota_gain, ota_tail and the model
bench gave no value there (CI run at commit 3fab9c1). A noiseless resistor from each plate to vcmo now gives
the operating point the plates' common mode and is open at the loop's frequencies. At 1 GOhm it held the
five corners, but `make crossings` then found the same failure at ss with 1.98 V and -40 C: the tgates'
junction leakage lifted the plates to 1.28 V against the resistor. At 10 MOhm the plates sit at vcmo
there. The five corners read pm 82.7 to 84.7 deg and cm_pm 86.3 to 88.1 deg, the four crossings pm 80.6 to
83.7 deg (ota_ac bench), and dr is unchanged at 68.13 dB at ff_hot (noise bench).
