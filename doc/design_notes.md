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
