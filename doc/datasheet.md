# Isebiq datasheet

Isebiq is a hard macro on SKY130 at 1.8 V: a fully differential switched-capacitor band-pass biquad for
the low-IF channel of a receiver, centred at 500 kHz with a Q of 5 and clocked at 8 MHz. Both integrators
are the gain-insensitive, stray-insensitive kind of "Systematic generation of switched-capacitor
integrators with application in telecommunication systems" (da Rocha and Bermudez, section 4, networks 4
and 5): an added capacitor C13 holds the OTA's feedback while the integrating capacitor is open, so the
integrator's phase error goes as 1/A squared. With the OTA's gain at 40 dB the model's Q moves by 0.08 %,
against 10.7 % for a conventional LDI loop of the same ratios (`model/tb_isebiq.sv`, codes 8/8).
Centre frequency and Q carry 4-bit trims on static pins, set once by the tester.

Every figure below names the run that made it and its source. "extracted" means int_bp drawn and extracted
by Magic, with its parallel fingers merged into one device each, and the rest of the macro on its
schematics with estimated wire loads. "schematic" and "model" mean what they say, and "estimate" marks the
macro's noise, because ngspice has no periodic noise analysis and its devices are silent in a transient.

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

 [bias_gen] --> vbp vbpc vbnc vbn vbcm        [cm_ref] --> vcmi (0.22 vdd), vcmo (about vdd/2)
```

The macro holds no synthesised logic. The trim codes are static pins, and the clock generator (clkgen)
is full custom on transistors and simulated in every whole-biquad bench, so no OpenROAD flow, Icarus reset
test of logic or logic fault applies to it.

## Pins

| pin | direction | function |
|---|---|---|
| inp, inn | in | differential input, common mode vdd/2 +- 0.2 V (rows hd3_cm_low and hd3_cm_high), sampled by int_bp's input branch at clk's falling edge |
| bpp, bpn | out | band-pass output, valid at clk's falling edge (the end of p1), common mode within 13 mV of vcmo (see Power-up); in p2 it carries C13's charge and must not be sampled |
| clk | in | 8 MHz, 50 % duty; p1 is high while clk is high |
| fcode3..fcode0 | in | centre-frequency trim, static CMOS level, code 8 nominal |
| qcode3..qcode0 | in | Q trim, static CMOS level, code 8 nominal |
| vdd, vss | supply | 1.62 to 1.98 V |

## Output timing

The next stage samples bpp/bpn with a branch that opens at clk's falling edge, as int_bp's own input
branch does. Sampling at clk's rising edge reads a scaled copy of the low-pass state instead.

The window below comes from the ring-down runs of the CI run named under Electrical characteristics (int_bp
extracted), read by `make timing` (`isebiq/timing.py`, into `doc/output_timing.md`) over the 80 clock
periods that the ringdown row fits, from 6.2 us, at each corner. B counts as valid from the time after clk
rises at which it comes within 1 mV (or 0.1 % of the ring's peak, if larger) of its value 1 ns before clk
falls, and until it first moves by 1 mV after clk falls. The step is B 2 ns after clk falls less B 1 ns
before. It is the p1d tgates' charge as they open, and the start of p2's C13 charge.

| corner | valid from (ns after clk rises) | valid until (ns after clk falls) | step after clk falls (mV, differential) |
|---|---|---|---|
| tt | 28.8 | 0.96 | 57.9 |
| ss_cold | 35.3 | 1.34 | 28.4 |
| ss_hot | 37.9 | 1.26 | 46.3 |
| ff_hot | 23.7 | 0.85 | 73.5 |
| ff_cold | 23.0 | 0.79 | 68.0 |
| worst | 37.9 | 0.79 | 73.5 |

At 8 MHz clk is high for 62.5 ns, so bpp/bpn hold their value for at least the last 24 ns of p1 and 0.79
ns past clk's falling edge at every corner. A sampling branch must open within that hold. The clkgen bench
records the delay from clk's rising edge to p1's, 2.10 ns at ff_cold to 4.34 ns at ss_hot (schematic), but
not the delay at the falling edge, so a next stage on its own clkgen should be checked in its own bench.
Sampled anywhere in p2, the output carries the step and then C13's charge and reads wrong.

## Electrical characteristics

All figures in this section come from one CI run, `.ci/run` on a clean clone at commit 2934bf7,
2026-12-26. It ran `signoff run signoff/isebiq.toml`, which ended SIGNOFF OPEN with 31 of 32 spec items met
and ota_gbw the one open row, and `signoff run signoff/int_bp.toml`, which ended SIGNOFF PASS. The corners
are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high), ss_hot (ss, 1.62 V, 85 C, res and cap
high), ff_hot (ff, 1.98 V, 85 C, res and cap low) and ff_cold (ff, 1.98 V, -40 C, res and cap low). The
hd3_cm rows run the tone at ff_hot moved to 1.62 V.

Sources:

- "extracted" is a whole-biquad bench with int_bp as Magic extracted it (capacitance only), its parallel
  fingers merged into one device each by `make merged` (`isebiq/fingers.py`, 344 transistors into 101 in
  this run), and every other block on its schematic with estimated wire loads. signoff's own tables say
  "met on the schematic", because the configuration is of kind models, but each run's cells.spice holds
  int_bp's netlist ("extracted by the project").
- "schematic" is a block bench on schematics, with int_bp's wire loads taken from its extraction where it
  loads the block.

The whole-biquad benches start with the output common mode preset by initial conditions
(`benches/harness.spice`), so their stimuli start at 2 us. The ring-down fits 80 samples from 6.2 us. The
tone is ramped in over 4 us from 2 us and captured over 64 samples from 18 us. The power bench averages
from 1 to 3 us. The power-up bench alone starts from 0 V with no preset.

Filter, codes 8/8 before trim unless stated:

| figure | limit (row) | tt | ss_cold | ss_hot | ff_hot | ff_cold | source |
|---|---|---|---|---|---|---|---|
| f0 before trim (kHz) | 485 to 515 at tt (ring_tt), 465 to 535 (ring_all) | 492.70 | 493.33 | 493.31 | 491.18 | 491.43 | extracted, ringdown bench |
| Q before trim | - | 5.041 | 4.981 | 4.988 | 5.097 | 5.096 | extracted, ringdown bench |
| trim codes, fcode / qcode | - | 7 / 9 | 7 / 8 | 7 / 8 | 6 / 10 | 6 / 10 | extracted, trim bench |
| f0 after trim (kHz) | 492.5 to 507.5 (f0_trim, both configurations) | 497.99 | 498.40 | 498.38 | 501.78 | 502.05 | extracted, trim bench |
| Q after trim | 4.8 to 5.2 (q_trim) | 4.969 | 5.032 | 5.040 | 5.002 | 4.999 | extracted, trim bench |
| HD3 at 500 kHz (dBc) | at most -60 (hd3), -66 stretch (hd3_stretch) | -100.64 | -85.64 | -93.05 | -97.27 | -101.70 | extracted, tone bench |
| output swing of that tone (Vpp, differential) | 1.00 to 1.05 (hd3_swing) | 1.026 | 1.018 | 1.018 | 1.032 | 1.032 | extracted, tone bench |
| gain at 500 kHz (dB) | - | 0.653 | 0.578 | 0.583 | 0.697 | 0.704 | extracted, tone bench |
| int_bp output common mode at the end of p1 / p2, with the tone (V) | - | 0.905 / 0.905 | 0.795 / 0.797 | 0.797 / 0.798 | 1.010 / 1.009 | 1.011 / 1.009 | extracted, tone bench |
| int_bp output common mode step, end of p1 against end of p2 (mV) | at most 10 (cm_step) | 0.86 | 1.68 | 0.15 | 1.48 | 1.79 | extracted, tone bench |
| int_bp output common mode against vcmo at the end of p1 / p2, settled, no input (mV) | - | -4.9 / -4.7 | -13.0 / -12.1 | -11.9 / -11.0 | +2.0 / +1.1 | +3.7 / +2.9 | extracted, power-up bench |
| output noise, 450 to 550 kHz (uV rms, differential) | - | 118.4 | 105.0 | 130.5 | 138.6 | 104.6 | estimate, noise bench, int_bp extracted |
| dynamic range, 1 Vpp to that noise (dB) | at least 66 (dr) | 69.50 | 70.55 | 68.66 | 68.13 | 70.58 | estimate, noise bench, int_bp extracted |
| noise probe, measured over predicted gain, the phase farther from 1 | 0.8 to 1.25 at tt (noise_probe) | 1.051 | - | - | - | - | extracted, probe bench |
| noise probe, share of C25's X-switch charge left in the state | at most 0.05 at tt (probe_switch_share) | 0.0068 | - | - | - | - | extracted, probe bench |
| supply power, clock running (mW) | at most 5.5 at tt (power) | 4.91 | - | - | - | - | extracted, power bench |
| output common mode settled within 10 mV after a 1 us supply ramp (us) | at most 10 (powerup_cm) | 4.13 | 4.31 | 4.94 | 3.44 | 3.56 | extracted, power-up bench |
| bias start-up after a supply ramp (us) | at most 5 (startup) | 0.00 | 1.33 | 0.73 | 0.02 | 0.30 | schematic, startup bench |

Q after trim across 5 mismatch samples at tt (q_trim_mc, 4.8 to 5.2) reads 4.9686 to 4.9712 (extracted,
trim bench), and every sample chose fcode 7 and qcode 9. The trim bench chooses its codes from its
ring-down at 1.8 V and 27 C with the corner's process, as the tester does at typical, and confirms at the
corner.

The tone bench drives 0.238 V a side at the source, which puts B at 1.018 to 1.032 Vpp, and the hd3 row
is read there. Its gain is that of B's fundamental over the input's at the same instants. int_bp's output
common mode at the end of each phase is printed by the same run (cm_p1_v, cm_p2_v), and row cm_step holds
their difference under 10 mV, so that a clock coupled into cmfb shows.

The five corners put ff at 1.98 V only, while the supply may be as low as 1.62 V. The hd3_cm rows run the
tone bench's command as a bench of their own (tone_cm) at ff with 1.62 V and 85 C (res and cap low), with
the codes that the trim chooses at ff (6 / 10), at both ends of the input common-mode range:

| input common mode | HD3 (dBc) | limit (row) | output swing (Vpp) | int_bp output common mode at the end of p1 (V) | source |
|---|---|---|---|---|---|
| vdd/2 - 0.2 V | -82.19 | at most -60 (hd3_cm_low) | 1.007 | 0.793 | extracted, tone_cm bench |
| vdd/2 + 0.2 V | -82.96 | at most -60 (hd3_cm_high) | 1.007 | 0.799 | extracted, tone_cm bench |

The swing of both runs is held to 1.00 to 1.05 Vpp by hd3_cm_swing. With the input at vdd/2 the same bench
read -82.42 dBc at 1.007 Vpp there (one `signoff sim` run at commit 3fab9c1, the same circuit), so the
stretch row's -66 dBc also holds at that crossing. Cin's input plates are shorted to each other in p2, so
the input's common mode brings no charge into the summing nodes or onto vcmo.

The noise probe runs on the extracted int_bp at tt. It gates an error into int_bp's summing nodes in
phase o and in phase e and reads its gain at B against the noise estimate's transfer: 7.386 against 7.030
in phase o and 7.259 against 7.216 in phase e, so noise_probe reads 1.051. Its third case moves a charge
from X onto C25's X plate as p1 opens, and 0.0068 of it stays in the state. The noise estimate takes that
share as 0.05, and row probe_switch_share holds the measured share under it. With that share the
estimate's switch term comes to 1.63 to 2.34 uV over the corners (noise bench).

OTA and clocks (the project's own block rows):

| figure | limit (row) | tt | ss_cold | ss_hot | ff_hot | ff_cold | source |
|---|---|---|---|---|---|---|---|
| OTA DC gain, loaded (dB) | at least 45 (ota_gain) | 55.40 | 57.22 | 57.21 | 51.68 | 52.31 | schematic, ota_ac |
| OTA gain-bandwidth product at 2 MHz (MHz) | at least 60 (ota_gbw) | 73.6 | 62.4 | **55.7, missed** | 89.2 | 99.4 | schematic, ota_ac |
| OTA phase margin, both integrators, both phases (deg) | at least 60 (pm) | 82.9 | 84.7 | 83.2 | 83.1 | 82.7 | schematic, ota_ac |
| CM loop phase margin (deg) | at least 45 (cm_pm) | 87.4 | 87.3 | 88.1 | 87.5 | 86.3 | schematic, ota_ac |
| OTA tail headroom (V) | at least 0.25 (ota_tail) | 0.555 | 0.260 | 0.481 | 0.831 | 0.636 | schematic, ota_ac |
| OTA settling over a phase's last 5 ns, clocked, both OTAs (%) | at most 0.1 (ota_settle) | 0.0128 | 0.0307 | 0.0598 | 0.0137 | 0.0103 | extracted, tone bench |
| least Vds - Vdsat of the OTAs' current sources, clocked (mV) | at least 0 (ota_headroom) | 91.68 | 57.93 | 91.61 | 122.70 | 86.30 | extracted, tone bench |
| tgate on-resistance, 0.3 to 1.3 V (Ohm) | at most 480 (tgate_ron) | 117 | 407 | 205 | 81 | 71 | schematic, tgate_ron |
| p1/p2 non-overlap (ns) | 1.5 to 4 (clk_nonoverlap) | 2.49 | 3.30 | 3.64 | 2.07 | 1.71 | schematic, clkgen |
| lag of p1d, p2d behind p1, p2 (ns) | 0.5 to 1 (clk_lag_min, clk_lag_max) | 0.702 to 0.725 | 0.900 to 0.966 | 0.880 to 0.949 | 0.575 to 0.626 | 0.552 to 0.559 | schematic, clkgen |
| clock generator power (mW) | at most 0.3 (clk_power) | 0.106 | 0.078 | 0.087 | 0.153 | 0.126 | schematic, clkgen |

Settling and headroom come from the tone bench's clocked run, over its 64-sample capture, and are judged at
B's swing in that run (ota_settle_swing, at least 0.95 Vpp), which is the hd3_swing figure above. Each
current source's Vdsat comes from an operating point of the OTA with bias_gen and cm_ref at the corner
(`benches/ota_op.sp`, schematic), and its node voltages by net name from the clocked run. p1 is high while
clk is high at every corner (clk_polarity). ota_gbw is missed at ss_hot. It stands in `signoff/pending`
with three recorded attempts (`doc/design_notes.md`). Settling, the figure that the budget stands for,
holds at every corner.

`make crossings` ran each block's shortest bench at four crossings of the corner ranges (`doc/crossings.md`),
on 2026-12-26 on the circuit of the CI run above. Every row held there but ota_gbw at ff with res and cap
high (57.6 MHz).

HD3 against the output swing, from 0.5 to 2 Vpp at tt and ss_hot, is tabled in `doc/hd3_swing.md` and
drawn in `doc/hd3_swing.png` (`make hd3-swing`, the same tone bench at other drives, outside CI, int_bp
extracted, run on 2026-12-26 on the circuit of the CI run above). HD3 stays under -60 dBc up to 2 Vpp at
both corners: -87.1 dBc at 2.00 Vpp at tt and -65.2 dBc at 1.98 Vpp at ss_hot, where settling reads 0.18 %
against the ota_settle row's 0.1 %.

## Trim

The tester trims each die once, at 1.8 V and 27 C (`make trim` runs the same procedure as the trim bench):

1. Set both codes to 8, apply a two-cycle 500 kHz burst, and fit the ring-down of bp sampled at clk's
   falling edges (AR(2) with a constant term, which takes B's offset).
2. Pick fcode for f0, then qcode for Q, from the measured f0 and Q with the pole equation
   (`isebiq/trim.py`). The f bank scales int_lp's C25 by exactly 0.84 + 0.02 k (42 units and k more), and the
   q bank scales Cd by about 0.834 + 0.02 k, which the code choice takes as 0.84 + 0.02 k.
3. Ring down once more with the chosen codes to confirm.

The codes stay fixed afterwards. Each bank scales its capacitor from 0.84 at code 0 to 1.14 at code 15
(1.00 at code 8). The model's self-checking bench (`model/tb_isebiq.sv` in Icarus, at ideal gain) reads:

| code | f0 against codes 8/8 | Q against codes 8/8 | plan |
|---|---|---|---|
| fcode 0 | +9.24 % | +9.24 % | f0 +9.1 % |
| fcode 15 | -6.41 % | -6.41 % | f0 -6.3 % |
| qcode 0 | -0.32 % | +19.42 % | Q +19 % |
| qcode 15 | +0.28 % | -12.52 % | Q -12 % |

So fcode steps f0 by about 1 % and qcode steps Q by about 2 %. These figures, and the bench's others quoted
under Model and at the top, were printed before the bench's ring window moved to 6.2 us. The CI run's `make
test` passed the same checks (432 tests) without keeping the printout.

In the CI run the trim bench chose fcode 7 and qcode 9 at tt, 7 and 8 at ss_cold and ss_hot, and 6 and 10
at ff_hot and ff_cold (Electrical characteristics). Its 5 mismatch samples at tt all chose 7 and 9, as did
the 20 samples below.

## Spreads before and after trim

`make trim-spread` ran the tester's trim on 20 fixed-seed mismatch samples at tt (signoff's seeds 1 to 20,
of which the first five are q_trim_mc's), on 2026-12-26, on the circuit of the CI run above, with int_bp
extracted and its fingers merged. Every sample ran, and `doc/trim_spread.md` lists each with its run.

| figure | mean | sigma | least | greatest | unit |
|---|---|---|---|---|---|
| f0 before trim, codes 8/8 | 492.700 | 0.062 | 492.552 | 492.794 | kHz |
| Q before trim, codes 8/8 | 5.0415 | 0.0008 | 5.0396 | 5.0429 | |
| f0 after trim | 497.985 | 0.057 | 497.851 | 498.075 | kHz |
| Q after trim | 4.9696 | 0.0011 | 4.9679 | 4.9718 | |

No sample fell outside f0_trim (492.5 to 507.5 kHz) or q_trim (4.8 to 5.2) after trim. The spread is small
because every ratio is set by counts of one 10 x 10 um MIM unit (3 to 50 a capacitor, and 2.62 um units for
Cd and the q bank). The trim's own step (about 1 % in f0, 2 % in Q) sets where the trimmed figures land, not
the mismatch: after trim f0 sits 0.4 % below 500 kHz and Q 0.6 % below 5 at tt.

## Power and area

Supply power with the clock running and no input, at tt, is 4.91 mW (power bench, extracted). It is the
mean supply current from 1 to 3 us, once the preset common mode has settled, 2.726 mA at 1.8 V. The clock
generator's own share is 0.106 mW at tt and at most 0.153 mW over the corners (clkgen bench, schematic),
and bias_gen draws 113 uA at tt (the startup bench's conducting state, schematic). The power row is judged
at tt alone, and the whole macro's power was not run at the other corners.

| part | area | source |
|---|---|---|
| int_bp | 603.5 x 243.1 um, 0.147 mm2 (int_bp.area_um2 = 146700 um2) | drawn, `signoff run signoff/int_bp.toml` |
| int_lp | about 0.14 mm2 | estimate: the same OTA, CMFB and switches as int_bp, and 95 capacitor units a side against int_bp's 95 and its small units |
| reference decoupling (20 pF of MIM) | about 0.015 mm2 | estimate: 2.06 fF/um2 with half again for spacing |
| clkgen, bias_gen, cm_ref | about 0.02 mm2 | estimate, an allowance; not drawn |
| macro | about 0.32 mm2 | estimate, before the macro's ring and its wiring |

## Power-up

The macro brings its own bias and common mode up from a cold supply. The power-up bench
(`benches/powerup.sp`, `isebiq/powerup.py`) ramps vdd from 0 V to the corner's supply in 1 us, with every
node at 0 V, the clock running, no input and no preset. It then times how long after the ramp's end the
common mode of both integrators' outputs, at the ends of both phases, stays within 10 mV of its settled
level, which is the mean over the last microsecond of the 15 us run. Row powerup_cm holds that time under
10 us. The settled levels are printed against vcmo (cm_*_offset_mv), from the same CI run (extracted):

| corner | settled after the ramp (us) | vcmo (V) | int_bp at the end of p1 (mV against vcmo) | int_bp at the end of p2 (mV) | int_lp at the end of p1 (mV) | int_lp at the end of p2 (mV) |
|---|---|---|---|---|---|---|
| tt | 4.13 | 0.904 | -4.9 | -4.7 | -1.6 | -3.0 |
| ss_cold | 4.31 | 0.796 | -13.0 | -12.1 | -7.4 | -8.6 |
| ss_hot | 4.94 | 0.801 | -11.9 | -11.0 | -6.7 | -7.6 |
| ff_hot | 3.44 | 1.008 | +2.0 | +1.1 | +1.4 | -0.7 |
| ff_cold | 3.56 | 1.003 | +3.7 | +2.9 | +4.9 | +2.7 |

int_bp's output common mode, which is the macro's output at bpp/bpn, settles within 13 mV of vcmo at both
phase ends, and int_lp's within 9 mV. vcmo itself sits 14 mV under vdd/2 at ss_cold and 18 mV over it at
ff_hot (the table's column against the corner's supply).

## Model

`model/isebiq.sv` is the macro's real-number SystemVerilog model (Icarus `iverilog -g2012` or Verilator):
per-phase charge conservation on each summing node with the OTA's static gain A, the X-node parasitic cx,
C25, C13, every branch capacitor and both banks by code, with the output valid at the end of p1.
`model/README.md` gives its pins, parameters and equations, and the README shows two of it in a
fourth-order channel. The `model` bench of `signoff/isebiq.toml` takes A from the ota_ac deck, the OTA's
input capacitance from `benches/ota_cin.sp` and the capacitors from the netlist at each corner, runs the
transistor ring-down (int_bp extracted) and the model's, and prints the model's error in f0 for the
model_agree row (within 1 %). It then trims the model from its own ring-down at codes 8/8 and prints its Q
with A set to 40 dB (q_a40, a stretch row, 4.8 to 5.2). `model/isebiq_ldi.sv`, the same loop from
conventional LDI integrators (no C13, the same ratios and parameters), is run beside it.

From the CI run named under Electrical characteristics (model bench):

| corner | A (dB) | cx, int_bp (fF) | f0, transistors (kHz) | f0, model (kHz) | f0 error (%) | Q, transistors | Q, model | Q at A = 40 dB | LDI Q, measured A | LDI Q at A = 40 dB |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 55.40 | 615 | 492.700 | 492.727 | 0.006 | 5.041 | 5.049 | 5.001 | 4.947 | 4.551 |
| ss_cold | 57.22 | 622 | 493.325 | 493.412 | 0.018 | 4.981 | 4.995 | 5.049 | 4.914 | 4.508 |
| ss_hot | 57.21 | 601 | 493.314 | 493.411 | 0.020 | 4.988 | 4.995 | 5.049 | 4.914 | 4.508 |
| ff_hot | 51.68 | 614 | 491.183 | 491.229 | 0.009 | 5.097 | 5.104 | 5.007 | 4.946 | 4.595 |
| ff_cold | 52.31 | 632 | 491.429 | 491.469 | 0.008 | 5.096 | 5.104 | 5.007 | 4.956 | 4.595 |

The Q columns at measured A are at codes 8/8, before trim. The 40 dB columns are at the codes that each
loop's own ring-down at 8/8 trims to. At A = 40 dB the isebiq loop's Q stays within 1 % of 5, while the LDI
loop's falls 8 to 10 %, because the C13 integrators' phase error goes as 1/A squared and the LDI's as 1/A.

The model's self-checking bench (`model/tb_isebiq.sv`, Icarus, run by `make test`) checks a known-answer
ring-down at ideal gain against the pole equation (within 0.1 %, and both printed f0 495.009 kHz and Q
5.0470), the trim codes' moves listed under Trim, a reset with no x or NaN on any output, and a cascade of
two. At A = 100 it read a Q error of 0.080 % for this loop against -10.67 % for the LDI loop (printed
before the ring window moved, as noted under Trim).

## Plots

The ring-down at tt, as `make sim` draws it from the whole biquad (`isebiq/plot.py`, int_bp extracted with
its fingers merged, stimulus at 2 us): the differential output in grey, and in red its samples at clk's
falling edges, which are the filter's output. That `make sim` run printed the same f0 and Q as the CI run's
ringdown bench at tt (492.700 kHz, 5.041).

![ring-down at tt](ringdown.png)

The magnitude response at tt from transistor tone runs, one run a frequency from 400 to 600 kHz
(`make response`, codes 8/8 before trim, a 0.4 Vpp tone, with every point and its run in `doc/response.md`).
It was run on 2026-12-26 on the circuit of the CI run above, with int_bp extracted and its fingers merged.
The largest measured gain is 0.750 dB at 490 kHz, and the gain is 3 dB below it at about 446 and 544 kHz
(linear between the measured points), a bandwidth that matches the ring-down's Q of 5.04 at f0 492.7 kHz.

![gain against frequency at tt](response.png)

The spectrum of the tone bench's 64 Hann-windowed samples at tt (`make timing`, from the CI run's tone bench
at tt, int_bp extracted), with the bins that the hd3 row reads marked:

![HD3 spectrum at tt](hd3_spectrum.png)

HD3 against the output swing at tt and ss_hot (`make hd3-swing`, table in `doc/hd3_swing.md`):

![HD3 against output swing](hd3_swing.png)

int_bp as drawn by `layout/int_bp.tcl` (`make layout-png`), 603.5 x 243.1 um:

![int_bp layout](int_bp_layout.png)

f0 and Q of 20 mismatch samples at tt, before and after trim (`make trim-spread`, described under Spreads
before and after trim):

![trim spread](trim_spread.png)

## What was not run

- Noise: dr is an estimate from kT/C and `.noise` in each phase's frozen network, through each source's own
  discrete-time transfer. ngspice has no periodic noise analysis, so no noise was simulated in a transient.
  The probe bench checks the estimate on transistors at tt only, with three cases: an error in phase o and
  one in phase e (row noise_probe), and C25's switch charge (row probe_switch_share).
- Layout: only int_bp is drawn. int_lp, clkgen, bias_gen, cm_ref and the top level are schematics with
  estimated wire loads, and their area above is an estimate.
- Merged fingers: the kit's corner shift of the threshold and its mismatch both scale with a device's total
  width, so a merged device sees a little less of each than its fingers would. This was read from the model
  files by hand and not simulated (`doc/design_notes.md`).
- Mismatch: the 5-sample run of q_trim_mc and the 20-sample trim spread are at tt only, and no mismatch run
  was made at the other corners.
- Power: the whole macro's power is run at tt only. The power-up bench runs at every corner but reports
  the settling of the common mode, not the supply current.
- The output common mode: its step between the phase ends has a row (cm_step), but its distance from vcmo,
  printed by the power-up bench, has none.
- The magnitude response and the HD3 spectrum are at tt only, and HD3 against swing at tt and ss_hot only.
  The other corners have the hd3 row's one tone each, and ff at 1.62 V and 85 C has the hd3_cm rows' two.
  No tone was run at the other crossings of the supply and temperature ranges (ss at 1.98 V and -40 C, and
  the MOS corners with res and cap on the opposite side), nor with the input common mode moved at any
  other corner.
- The model leaves out settling, slewing, noise, clock feedthrough and the p1d tgates' charge at the end of
  p1. It was compared with the transistors on f0 only (model_agree).
- ota_gbw, the project's own budget row, is missed at ss_hot and stays open in `signoff/pending`, with its
  three recorded attempts in `doc/design_notes.md`.
