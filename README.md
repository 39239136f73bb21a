# Isebiq

Isebiq is a hard-macro, fully differential switched-capacitor band-pass biquad for the low-IF channel of
a sub-GHz receiver, on SKY130 at 1.8 V. It is centred at 500 kHz with a Q of 5, runs from an 8 MHz
clock, and carries 4-bit trims of centre frequency and Q on static pins.

Its two integrators are the gain-insensitive, stray-insensitive kind described in "Systematic generation
of switched-capacitor integrators with application in telecommunication systems" (da Rocha and
Bermudez, section 4, networks 4 and 5). An added capacitor C13 holds the OTA's feedback while the
integrating capacitor C25 is open, so the phase error goes as 1/A squared and a fast OTA with modest gain
still gives an exact Q.

## Block diagram

```
              clk --> [clkgen] --> p1 p1d p2 p2d and complements (p1 high while clk is high)

 inp/inn --Cin--> +-----------------+  bpp/bpn  +-----------------+
                  | int_bp          |---------->| int_lp          |
   qcode[3:0] --> | e = p1, o = p2  |  (Cf2)    | e = p2, o = p1  | <-- fcode[3:0]
                  | OTA, CMFB, C25, |           | OTA, CMFB,      |
                  | C13, Cd + bank  |<----------| C25 + bank, C13 |
                  +-----------------+  lp (Cf1, +-----------------+
                          |            crossed)
                          +--> bpp/bpn (valid at clk's falling edge)

 [bias_gen] --> vbp vbpc vbnc vbn vbcm        [cm_ref] --> vcmi (0.22 vdd), vcmo (vdd/2)
```

## Results

Every figure below comes from one clean-clone CI run (`.ci/run` at commit 2934bf7, 2026-12-26): `signoff run
signoff/isebiq.toml` at the five corners of the specification, tt, ss_cold (1.62 V, -40 C), ss_hot (1.62 V,
85 C), ff_hot (1.98 V, 85 C) and ff_cold (1.98 V, -40 C), with the hd3_cm rows at ff_hot moved to 1.62 V,
and `signoff run signoff/int_bp.toml`. In every whole-biquad bench int_bp is the drawn core as Magic
extracted it (capacitance only) with its parallel fingers merged (`make merged`), and the other blocks are
schematics with estimated wire loads ("extracted" below). signoff's tables say "on the schematic" for these, because the configuration is of kind models.
The range is the least and greatest value over the corners. `doc/datasheet.md` gives every corner's figure.

| row | figure | limit | result | source |
|---|---|---|---|---|
| ring_tt | f0 before trim, codes 8/8, tt | 485 to 515 kHz | 492.70 kHz | extracted |
| ring_all | f0 before trim, codes 8/8 | 465 to 535 kHz | 491.18 to 493.33 kHz | extracted |
| f0_trim | f0 after trim (both configurations) | 492.5 to 507.5 kHz | 497.99 to 502.05 kHz | extracted |
| q_trim | Q after trim | 4.8 to 5.2 | 4.969 to 5.040 | extracted |
| q_trim_mc | Q after trim, 5 mismatch samples at tt | 4.8 to 5.2 | 4.969 to 4.971 | extracted |
| hd3 | HD3 at 500 kHz, Hann-windowed capture, at the five corners | at most -60 dBc | -101.7 to -85.6 dBc | extracted |
| hd3_swing | output swing for hd3 | 1.00 to 1.05 Vpp | 1.018 to 1.032 Vpp | extracted |
| hd3_stretch | HD3, stretch, at the five corners | at most -66 dBc | -85.6 dBc worst (met) | extracted |
| hd3_cm_low | HD3 at ff, 1.62 V, 85 C, codes 6/10, input common mode vdd/2 - 0.2 V | at most -60 dBc | -82.2 dBc | extracted |
| hd3_cm_high | the same, input common mode vdd/2 + 0.2 V | at most -60 dBc | -83.0 dBc | extracted |
| hd3_cm_swing | output swing of those two runs | 1.00 to 1.05 Vpp | 1.007 Vpp | extracted |
| dr | dynamic range over 450 to 550 kHz | at least 66 dB | 68.13 (ff_hot) to 70.58 dB | estimate from kT/C and .noise, int_bp extracted |
| pm | OTA phase margin, both integrators in both phases | at least 60 deg | 82.7 to 84.7 deg | schematic |
| cm_pm | CM loop phase margin, same four loops | at least 45 deg | 86.3 to 88.1 deg | schematic |
| power | supply power, clock running, tt | at most 5.5 mW | 4.91 mW | extracted |
| startup | bias start-up after a fast and a slow supply ramp | at most 5 us | 0 to 1.33 us | schematic |
| model_agree | model f0 against the transistors' | within 1 % | 0.006 to 0.020 % | model against extracted |
| q_a40 | Q with A = 40 dB, after the model's own trim, stretch | 4.8 to 5.2 | 5.001 to 5.049 | model |
| drc, lvs, pex | int_bp's layout: Magic and KLayout DRC, netgen LVS, extraction | clean, match | 0 errors, match | layout |
| faults | three planted faults (two circuit, one layout) | each caught | 3 of 3 caught | both configurations |

The trim bench chose fcode 7 and qcode 9 at tt, 7 and 8 at ss_cold and ss_hot, and 6 and 10 at ff_hot and
ff_cold, from its estimate at 1.8 V and 27 C with the corner's process. The model's conventional LDI twin,
with the same parameters, reads Q 4.508 to 4.595 at A = 40 dB: the C13 integrators keep Q within 1 % of 5
where the LDI loop loses 8 to 10 %.

The five corners put ff at 1.98 V only. The hd3_cm rows take the hd3 row to the crossing that the fast
corners leave out, ff at 1.62 V and 85 C (res and cap low), at both ends of the input common-mode range with
the codes that the trim chooses at ff, on a bench of their own (tone_cm) that runs the tone bench's
command. There HD3 reads -82.2 and -83.0 dBc, inside the stretch row too. With the input at vdd/2 a `signoff
sim` run of the tone at that point, at commit 3fab9c1, read -82.4 dBc at 1.007 Vpp.

The project's own rows hold the block budgets and the benches' own checks:

| row | figure | limit | result | source |
|---|---|---|---|---|
| ota_gain | OTA DC gain, loaded | at least 45 dB | 51.7 to 57.2 dB | schematic |
| ota_gbw | OTA gain-bandwidth product at 2 MHz | at least 60 MHz | 55.7 to 99.4 MHz (missed at ss_hot; pending, three attempts) | schematic |
| ota_tail | OTA tail headroom | at least 0.25 V | 0.260 to 0.831 V | schematic |
| ota_settle | output settling in the last 5 ns of each phase, clocked tone | at most 0.1 % | 0.010 to 0.060 % | extracted |
| ota_headroom | least Vds - Vdsat of every OTA current source, clocked tone | at least 0 mV | 57.9 to 122.7 mV | extracted |
| ota_settle_swing | swing of that tone | at least 0.95 Vpp | 1.018 to 1.032 Vpp | extracted |
| cm_step | int_bp's output common mode, end of p1 against end of p2, clocked tone | at most 10 mV | 0.15 to 1.79 mV | extracted |
| powerup_cm | output common mode settled within 10 mV after a 1 us supply ramp, no preset | at most 10 us | 3.44 to 4.94 us | extracted |
| noise_probe | probe gain at B over the estimate's transfer, phases o and e, tt | 0.8 to 1.25 | 1.051 | extracted |
| probe_switch_share | share of C25's X-switch charge that stays in the state, tt | at most 0.05 | 0.0068 | extracted |
| tgate_ron | tgate R_on over 0.3 to 1.3 V | at most 480 Ohm | 71 to 407 Ohm | schematic |
| clk_nonoverlap | p1/p2 non-overlap | 1.5 to 4 ns | 1.71 to 3.64 ns | schematic |
| clk_lag_min, clk_lag_max | lag of p1d, p2d | 0.5 to 1 ns | 0.552 to 0.966 ns | schematic |
| clk_polarity | p1 high while clk is high | 1 | 1 | schematic |
| clk_power | clock generator power | at most 0.3 mW | 0.078 to 0.153 mW | schematic |

"schematic" rows are block benches; ota_ac carries int_bp's wire loads from its extraction. int_bp's
area from signoff is 146,700 um2 (603.5 x 243.1 um).

The tone bench also prints the gain at 500 kHz, 0.578 to 0.704 dB. The power-up bench shows int_bp's
output common mode settling within 13 mV of vcmo at both phase ends and int_lp's within 9 mV.

`make crossings` ran each block's shortest bench at four crossings of the ranges (ff at 1.62 V and 85 C, ss
at 1.98 V and -40 C, and ss and ff with res and cap on the opposite side), with int_bp extracted in the
ring-down, on 2026-12-26 on the circuit of the CI run above. Every row held there but ota_gbw at ff with res
and cap high (57.6 MHz). The table is in `doc/crossings.md`. HD3 against output swing from 0.5 to 2 Vpp at tt
and ss_hot is in `doc/hd3_swing.md` (`make hd3-swing`, outside CI, int_bp extracted, the same day): the hd3
row's -60 dBc holds up to 2 Vpp at both corners, -87.1 dBc at tt and -65.2 dBc at ss_hot (1.98 Vpp).
`make response` and `make trim-spread` were rerun the same day (`doc/response.md`, `doc/trim_spread.md`).

The dynamic range is an estimate, because ngspice has no periodic noise analysis and its devices make no
noise in a transient. The noise bench (`isebiq/noisebench.py`) reads every capacitor from the netlist and
adds four terms, each through its own discrete-time transfer to the output: the kT/C of the switched
branches, the OTAs' phase-e noise frozen at the outputs, the OTAs' phase-o noise at the summing nodes
(integrated like a branch charge), and the share of the charge that C25's X-side switch freezes that stays
in the state, taken as 0.05. The probe bench checks those transfers on the extracted int_bp: an error gated
into the summing nodes in each phase, and a charge moved onto C25's X plate as p1 opens, of which 0.0068
stays at tt.

The one open row, the OTA's GBW budget at ss_hot with its three recorded attempts, is listed in
`signoff/pending` beside int_lp's configuration, which waits for int_lp's layout.

## CI time

The clean-clone run above (`.ci/run` under `/usr/bin/time -v`, cloned into an empty temporary folder with
an empty HOME, both configurations) took 1,689 s (28.2 minutes) of wall time and 9,633 s (160.5
CPU-minutes) of user time on this machine's 8 cores, at the edge of the 30 minutes and about 160
CPU-minutes that CI is held to. The clean-clone run just before it, at 34bfd79 with the same runs and
circuit, took 1,579 s and 154 CPU-minutes, which is this machine's spread from run to run. Earlier runs of
the configurations on the machine of that time took 1,199 to 1,331 s and 121 to 136 CPU-minutes, with five
tone runs where there are now seven. Each run takes longer here: a tt ring-down of the extracted int_bp ran
in 149 s as drawn before the repair of its wiring and in 160 s as drawn now, the two started together on
this machine, against 103 s a ring-down in the run at 129b777. On a 2-core machine the same work would take
at least 80 minutes of simulation, inside CI's limit of 120 minutes.

| configuration | bench | runs | CPU-minutes |
|---|---|---|---|
| isebiq | trim (5 corners, 5 mismatch samples) | 10 | 43.5 |
| isebiq | tone | 5 | 36.6 |
| int_bp | trim | 5 | 22.6 |
| isebiq | model | 5 | 14.1 |
| isebiq | ringdown | 5 | 11.5 |
| isebiq | tone_cm (the hd3_cm rows) | 2 | 10.8 |
| isebiq | powerup | 5 | 10.1 |
| isebiq | clkgen | 5 | 4.4 |
| isebiq | probe | 1 | 2.6 |
| isebiq | noise, startup, power, ota_ac, tgate_ron | 21 | 1.9 |
| isebiq | planted faults (startup, ota_ac) | 10 | 0.9 |
| both | netlists, layout, DRC, LVS, extraction, the layout fault, tests | - | about 1.6 |

Each run's CPU time is read from its run folder's file times (one ngspice run on one thread at a time), and
the last row is the rest of the user time. The levers, each measured and recorded in
`doc/design_notes.md`: int_bp's extracted netlist with its parallel fingers merged (now 344 transistors into
101); the output common mode preset by initial conditions, so that stimuli start at 2 us instead of 8 us,
with a power-up bench that shows the macro getting there by itself; one clocked run for the tone, settling
and headroom rows; and each run's step ceiling set as the coarsest that moves its figures by less than a
tenth of their margins, shown by a run at half the step.

The ring-down at tt, as `make sim` draws it (`isebiq/plot.py`): the differential output in grey, and in
red its samples at clk's falling edges, which are the filter's output. Between them the grey trace shows
what bpp/bpn carry in p2.

![ring-down at tt](doc/ringdown.png)

## Commands

| command | what it does |
|---|---|
| `make sim` | the main job: the whole biquad on transistors at typical, one ring-down at codes 8/8, prints f0 and Q, writes `build/ringdown.png` (about 100 s once built) |
| `make check` | the tests: netlists from the schematics, the measurement tests, then `signoff run` on `signoff/isebiq.toml` and `signoff/int_bp.toml` at every corner |
| `make trim` | the tester's trim at typical, as the trim bench runs it |
| `make layout` | draws int_bp in batch Magic into `build/layout/` (`make layout-png` for its picture) |
| `make merged` | extracts the drawn int_bp and merges its parallel fingers into `build/layout/int_bp.merged.spice`, the netlist that every bench simulates |
| `make test` | the measurement and model tests alone (pytest, with Icarus and Verilator for the model) |
| `make crossings` | each block's shortest bench at the range crossings that the corners leave out, into `doc/crossings.md` (not in CI) |
| `make response` | the magnitude response at tt, one transistor tone run a frequency from 400 to 600 kHz, into `doc/response.md` and `doc/response.png` (not in CI) |
| `make hd3-swing` | HD3 against output swing from 0.5 to 2 Vpp at tt and ss_hot, six tone runs a corner, into `doc/hd3_swing.md` and `doc/hd3_swing.png` (not in CI) |
| `make trim-spread` | the tester's trim on 20 fixed-seed mismatch samples at tt, into `doc/trim_spread.md` and `doc/trim_spread.png` (not in CI) |
| `make timing` | the output's valid window at every corner and the HD3 spectrum at tt, read from a finished `signoff run` (not in CI) |

The project needs `signoff`, its sign-off command, as well as ngspice, xschem, Magic, netgen, KLayout, Icarus
Verilog, Verilator and the SKY130 PDK under `$PDK_ROOT`. Only `SIGNOFF PASS`, the last line of `signoff run`,
means signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`, which CI prints.
`.ci/run` installs what is missing (pytest and matplotlib in `build/venv`) and runs `make check`.

## Ports

| pin | direction | function |
|---|---|---|
| inp, inn | in | differential input, common mode vdd/2 +- 0.2 V, sampled in p1 |
| bpp, bpn | out | band-pass output, valid at clk's falling edge (the end of p1); in p2 it carries C13's charge and must not be sampled |
| clk | in | 8 MHz, 50 % duty; p1 is high while clk is high |
| fcode3..fcode0 | in | centre-frequency trim, static, code 8 nominal |
| qcode3..qcode0 | in | Q trim, static, code 8 nominal |
| vdd, vss | supply | 1.62 to 1.98 V |

The next stage must sample bpp/bpn with a branch that opens at clk's falling edge, as int_bp's own
input branch does. Sampling at clk's rising edge reads a scaled copy of the low-pass state instead.

## Trim

The tester trims each die once, at 1.8 V and 27 C:

1. Set both codes to 8, apply a two-cycle 500 kHz burst and fit the ring-down of bp sampled at clk's
   falling edges (AR(2) with a constant term).
2. Pick fcode for f0 and then qcode for Q from the measured f0 and Q with the pole equation
   (`isebiq/trim.py`). The f bank scales C25 of int_lp by exactly 0.84 + 0.02 k (42 units and k more),
   and the q bank scales Cd by about 0.834 + 0.02 k, which the code choice takes as 0.84 + 0.02 k.
3. Ring down once more with the chosen codes to confirm.

The codes stay fixed afterwards, and the trim bench holds them for its confirming ring-down at every
corner.

## Real-number model

`model/isebiq.sv` is a real-number SystemVerilog model of the macro for chip simulations (Icarus with
`iverilog -g2012`, or Verilator). It carries the charge on each summing node from phase to phase, with
the OTA's finite static gain A, the X-node parasitic, C25, C13, every branch capacitor and both trim banks
by code, and drives bpp/bpn with int_bp's phase-e value through p1 (valid at clk's falling edge) and its
phase-o value through p2, as the pins do. `model/README.md` lists its parameters and checks.
`model/isebiq_ldi.sv` is the same loop from conventional LDI integrators (no C13, the same ratios), kept
for comparison.

The `model` bench of `signoff/isebiq.toml` reads the model's parameters at each corner (A from the ota_ac
deck, the OTA's input capacitance from `benches/ota_cin.sp`, the capacitors from the netlist, measured at
the corner, with the extraction's wiring between their plates), runs the transistor ring-down and the
model's, and prints f_err_pct for the model_agree row. It then trims the model from its own ring-down at
codes 8/8, sets A to 40 dB and prints the Q there (q_a40), and does the same for the LDI twin (q_a40_ldi).

A fourth-order channel instances two macros on one clock; the second samples the first at clk's falling
edge, where it is valid, and the model has no race there:

```systemverilog
module channel4 (
  input  real        inp, inn,
  output real        outp, outn,
  input  logic       clk,
  input  logic [3:0] fcode1, qcode1, fcode2, qcode2,
  input  real        vdd
);
  real midp, midn;

  isebiq first (.inp(inp), .inn(inn), .bpp(midp), .bpn(midn), .clk(clk), .fcode(fcode1), .qcode(qcode1),
                .vdd(vdd));
  isebiq second (.inp(midp), .inn(midn), .bpp(outp), .bpn(outn), .clk(clk), .fcode(fcode2),
                 .qcode(qcode2), .vdd(vdd));
endmodule
```

Parameters can be set per instance (`isebiq #(.A(400.0)) first (...)`), for example from the model
bench's figures at a corner.

## Logic

The macro holds no synthesised logic: the trim codes are static pins, and the clock generator is full
custom on transistors (`xschem/clkgen.sch`), simulated in every whole-biquad bench. So no OpenROAD flow,
Icarus reset test of logic or logic fault applies. The model's own testbench checks that its outputs carry
no x or NaN from time 0.

## Capacitors, layout and area

Every ratio-critical capacitor is a count of one 10 x 10 um cap_mim_m3_1 unit (about 206 fF at tt):

| capacitor | int_bp, each side | int_lp, each side |
|---|---|---|
| C25 | 50 units, 10.3 pF | 42 units and the f bank (50 at code 8) |
| C13 | 19 units | 19 units |
| Cf | Cf1, 19 units | Cf2, 19 units |
| Cd | 3 units, two 2.62 um units and the q bank of 2.62 um units | - |
| Cin | 4 units | - |

The schematics hold about 110 pF of MIM: 79 pF in the two integrators, 20 pF of reference decoupling, 8 pF
at the OTAs' outputs and 2.5 pF in the CMFBs.

int_bp is drawn by `layout/int_bp.tcl` (`layout/README.md` describes its floorplan): 603.5 x 243.1 um,
0.147 mm2 (signoff's int_bp.area_um2). The capacitor array takes the right, with the halves in cross quads
about one centre, a dummy ring and the q bank's small units beside the bus band; the OTA, CMFB and switches
sit in mirrored rows on the left, with the clocks entering from the left edge. The order of the lines
beside the rows and of their joiners is a table written by hand, with vss between the clocks and every
output, reference and bias line. `signoff/int_bp.toml` checks
it: zero DRC errors in Magic's full rules and the kit's KLayout deck, an LVS match, extraction of
capacitance only, and f0 after trim on the trim bench with int_bp extracted and the rest on schematics. In
`signoff/isebiq.toml` int_bp has its layout too, so every whole-biquad bench simulates the extracted core,
and `spice/int_bp.spice` carries no estimated loads. Both configurations simulate Magic's extraction with each
transistor's parallel fingers merged into one device of the summed width and finger count
(`isebiq/fingers.py`, `extracted` in the configurations), which LVS matches against the schematic. The rest of the macro is not drawn; int_lp and the top
level keep their estimates.

![int_bp layout](doc/int_bp_layout.png)
