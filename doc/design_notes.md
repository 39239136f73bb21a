# Design notes

Each entry is a failure met while building Isebiq: what failed, why, and what was done about it.

## Ramped tone start leaves a -73 dBc remnant

The tone bench ramps its input in over 4 us and captures after 16 us. Run through the biquad's own
recursion, this leaves the decaying natural response at -73 dBc in bin 12, not below -80 dBc as planned.
Driven at its own pole frequency, the resonator's envelope settles as a first-order lag (tau 3.2 us), so
the ramp delays settling rather than removing the start transient. A step start gives -78 dBc, and about
24 us of settling would reach -93 dBc. The bench keeps the 16 us settle of the specification, so the
remnant is a floor of about -73 dBc under the measured HD3, still below both the -60 dBc row and the
-66 dBc stretch row. `tests/test_tone.py::test_ramped_start_below_80_dbc` stays in as an expected failure.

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
