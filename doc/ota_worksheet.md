# OTA worksheet

The OTA is a PMOS-input folded cascode (`xschem/ota_fc.sch`) sized for the 1.30 capacitor scale. Its
current is fixed by the 4.5 mW power budget, and we spend it where the noise and the settling need it: a
34-unit tail (one unit is bias_gen's W 16 / L 0.5 PMOS, 23 uA at tt), 6.5-unit top sources, and fold
sinks of 23.5 units each. Twenty-one of those units are copies of bias_gen's degenerated K leg (W 32 / L 1
with a W 1 / L 9 res_high_po per unit), and the last four come from the cmfb pin. Each output carries
1.96 pF of MIM to limit the noise bandwidth.

All figures are from the schematic netlists, with int_bp's estimated wire loads, as they stood before int_bp
was drawn; the README's results table holds the figures on the extracted core, and doc/design_notes.md the
later GBW attempts and the bias current that settling at ss_hot then set (bias_gen's diode at W 7.4,
about 10 % more current than here). The block benches are `ota_ac`, `benches/ota_noise.sp`
(run on the corner's header and cells as signoff writes them for ota_ac), `ota_settle` (the whole macro,
clocked) and `power`.

## Phase-e load

Per side at codes 8/8, from the parameters of `benches/ota_loops.spice` (tt values):

| load | int_bp (e = p1) | int_lp (e = p2) |
|---|---|---|
| other integrator's branch | Cf2 3.94 pF | Cf1 3.94 pF |
| own branches on Y | Cd and Q bank 0.89 pF | f bank, 7 units off, 1.45 pF |
| next stage | Cin 0.83 pF | - |
| C25 in series with C13 | 2.86 pF | 2.86 pF (2.71 pF at fcode 0, with 3.1 pF of bank) |
| CMFB, bottom plates, wiring | 0.87 pF | 0.85 pF |
| OTA's own output MIM | 1.96 pF | 1.96 pF |
| total | 11.4 pF | 11.1 pF (12.6 pF at fcode 0) |

## Tail current from settling at ss_hot

`ota_settle` reads each OTA's differential output at every phase end of the last two tone cycles and
compares the change over the last 5 ns with the phase's step. The limit is 0.1 %. All runs are at ss_hot,
1 Vpp differential at bp.

| tail / top source (units) | output MIM | settle_pct | dr at ff_hot (estimate) |
|---|---|---|---|
| 26 / 10.4, first cut scaled by 1.30 | none | 0.072 | 64.5 dB |
| 26 / 10.5, degenerated sinks | none | 0.050 | 64.9 dB |
| 30 / 8.5 | 2.0 pF | 0.086 | 67.4 dB |
| 34 / 6.5 (design) | 2.0 pF | 0.060 | 67.7 dB |

Moving current from the top sources into the tail keeps the slew current, which is half the OTA's total,
and raises the pair's gm, so the design takes 34 units of tail. At 34 / 6.5 with 3 pF the estimate reads
68.2 dB, but we did not run it clocked, and 2 pF already leaves the settling 40 % inside its limit.

## Noise factor

The fold node sits at 0.18 V at ss_cold, so the sinks have about 0.12 V to work in. A plain sink at a
higher overdrive would push the fold node up, and the output's low side past 0.41 V at ss_hot, because
vbnc moves the fold node 0.13 V between ss_cold and ss_hot. Degeneration costs 60 to 90 mV and halves the
sinks' thermal noise (at 100 MHz the kit's nfet shows 2.3 times the pfet's channel noise for the same gm). The sinks
keep 55 mV above their saturation voltage at ss_cold in the clocked run.

At ff_hot the input pair now makes 30 % of the OTA's noise in int_bp's phase-e network (first cut 17 %), so
the noise factor, total over the pair's share, is 3.3 against 5.9. The rest is the degenerated sinks and
their resistors (37 %), the CMFB sinks (16 %), the top sources (12 %) and the cascodes (5 %).

## Dynamic range at ff_hot

From the four `ota_noise.sp` figures (vn2_bp_e 5.07e-9, vn2_lp_e 5.95e-9, vn2x_bp_o 3.40e-9, vn2x_lp_o
4.05e-9 V^2) and the MIM at 0.873 of tt, each term taken through its own transfer to B over 450-550 kHz
as in the plan's figures:

| term | uV rms |
|---|---|
| kT/C of the branches (and C13's reset) | 86.6 |
| OTAs' phase-e noise, frozen at the outputs | 76.6 |
| OTAs' phase-o noise at X, integrated like a branch charge | 74.3 |
| C25's X-switch freeze, kT times C25 in series with C13 | 46.0 |
| total | 144.9 |

That is 67.7 dB against 354 mV rms, over the 67.5 dB target and the 66 dB row. The same arithmetic gives
69.1 dB at tt and 68.3 dB at ss_hot. The noise bench reads the capacitors from the netlist and gives the
figure that signs off. Note that the OTA terms are only this low because of the output MIM: in phase o
the OTA drives little more than C13 in series with the branches, so without it the loop runs wide open
and the noise at X is the largest term (139 uV with the same sinks).

## Power at tt

The power bench reads 4.44 mW with the clock running (first cut 3.32 mW), inside the 4.5 mW design budget.

## Figures per corner

| corner | gain | GBW | PM | CM PM | tail | settle | headroom |
|---|---|---|---|---|---|---|---|
| tt | 55.3 dB | 69.5 MHz | 83.1 deg | 87.3 deg | 0.563 V | 0.003 % | 95 mV |
| ss_cold | 56.9 dB | 58.8 MHz | 84.6 deg | 87.1 deg | 0.266 V | 0.028 % | 55 mV |
| ss_hot | 57.2 dB | 52.5 MHz | 83.4 deg | 88.1 deg | 0.490 V | 0.060 % | 95 mV |
| ff_hot | 51.8 dB | 84.5 MHz | 83.3 deg | 87.5 deg | 0.841 V | 0.005 % | 125 mV |
| ff_cold | 52.3 dB | 94.7 MHz | 82.9 deg | 86.1 deg | 0.643 V | 0.004 % | 89 mV |

GBW is the gain-bandwidth product at 2 MHz into int_bp's phase-e load, the OTA's own MIM included. It
misses the project's 60 MHz row at ss_hot. Without the output MIM the same OTA gives 62.4 MHz there, but
the dynamic range falls to 65.9 dB, and the settling row holds at 52.5 MHz with room to spare.

## Attempts that did not close

| attempt | figure | why it failed |
|---|---|---|
| first cut scaled by 1.30 | 64.5 dB at ff_hot | sinks at gm/Id 10 made 70 % of the OTA noise |
| sinks at W/L 3 on a local reference, lvt cascodes | output low side 0.51 V at ss_hot (limit 0.41 V) | the fold node follows vbnc up 0.13 V from ss_cold to ss_hot |
| sinks at L 2, same W/L | thermal noise unchanged | channel noise at 100 MHz does not fall with L in the kit's model |
| input pair at L 0.15 | 44.4 dB gain at ff_hot | the pair's output resistance sets the fold node's |
| degenerated sinks straight on vbn | start-up stuck to the window's end at tt, ss_cold and ff_hot | 16 pF of sink gate on vbn keeps it up, so bias_gen's start-up never fires; a 10 kOhm res_high_po now isolates it |
