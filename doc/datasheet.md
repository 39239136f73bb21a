# Isebiq datasheet

Isebiq is a hard macro on SKY130 at 1.8 V: a fully differential switched-capacitor band-pass biquad for
the low-IF channel of a receiver, centred at 500 kHz with a Q of 5 and clocked at 8 MHz. Both integrators
are the gain-insensitive, stray-insensitive kind of "Systematic generation of switched-capacitor
integrators with application in telecommunication systems" (da Rocha and Bermudez, section 4, networks 4
and 5): an added capacitor C13 holds the OTA's feedback while the integrating capacitor is open, so the
integrator's phase error goes as 1/A squared. With the OTA's gain at 40 dB the model's Q moves by 0.08 %,
against 10.7 % for a conventional LDI loop of the same ratios (`model/tb_isebiq.sv`, codes 8/8).
Centre frequency and Q carry 4-bit trims on static pins, set once by the tester.

Every figure below names the run that made it and its source: schematic, extracted (int_bp drawn and
extracted by Magic, the rest of the macro on its schematics with estimated wire loads) or model. The
macro's noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent
in a transient.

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

The macro holds no synthesised logic. The trim codes are static pins, and the clock generator (clkgen)
is full custom on transistors and simulated in every whole-biquad bench, so no OpenROAD flow, Icarus reset
test of logic or logic fault applies to it.

## Pins

| pin | direction | function |
|---|---|---|
| inp, inn | in | differential input, common mode vdd/2 +- 0.2 V, sampled by int_bp's input branch at clk's falling edge |
| bpp, bpn | out | band-pass output about vdd/2, valid at clk's falling edge (the end of p1); in p2 it carries C13's charge and must not be sampled |
| clk | in | 8 MHz, 50 % duty; p1 is high while clk is high |
| fcode3..fcode0 | in | centre-frequency trim, static CMOS level, code 8 nominal |
| qcode3..qcode0 | in | Q trim, static CMOS level, code 8 nominal |
| vdd, vss | supply | 1.62 to 1.98 V |

## Output timing

The next stage samples bpp/bpn with a branch that opens at clk's falling edge, as int_bp's own input
branch does. Sampling at clk's rising edge reads a scaled copy of the low-pass state instead.

The window below is read from the ring-down runs of the CI run named under Electrical characteristics (int_bp
extracted, the rest on schematics) by `make timing` (`isebiq/timing.py`, into `doc/output_timing.md`), over
the 80 clock periods of the ring that the ringdown row fits (from 12.2 us), at each corner. B counts as valid
from the time after clk rises at which it comes within 1 mV (or 0.1 % of the ring's peak, if larger) of its
value 1 ns before clk falls, and until it first moves by 1 mV after clk falls. The step is B 2 ns after clk
falls less B 1 ns before: the p1d tgates' charge as they open, and the start of p2's C13 charge.

| corner | valid from (ns after clk rises) | valid until (ns after clk falls) | step after clk falls (mV, differential) |
|---|---|---|---|
| tt | 28.1 | 0.99 | 50.0 |
| ss_cold | 31.7 | 1.35 | 21.4 |
| ss_hot | 38.5 | 1.29 | 39.7 |
| ff_hot | 23.8 | 0.83 | 69.5 |
| ff_cold | 22.9 | 0.72 | 61.2 |
| worst | 38.5 | 0.72 | 69.5 |

At 8 MHz clk is high for 62.5 ns, so bpp/bpn hold their value for at least the last 24 ns of p1 and 0.72
ns past clk's falling edge at every corner. A sampling branch must open within that hold. The delay from
clk to clkgen's p1 was not recorded in these runs, so a next stage on its own clkgen should be checked in
its own bench. Sampled anywhere in p2, the output carries the step and then C13's charge and reads wrong.

## Electrical characteristics

All figures in this section come from one clean-clone CI run (`.ci/run` at commit d883e86, 2026-12-25):
`signoff run signoff/isebiq.toml`, which ended SIGNOFF OPEN with ota_gbw its one open row, and `signoff run
signoff/int_bp.toml`, which ended SIGNOFF PASS. A second clean-clone run at commit 422a8c0, which added
this datasheet, printed the same value for every row at every corner. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C, res and cap high), ss_hot (ss, 1.62 V, 85 C, res and cap high), ff_hot (ff, 1.98 V, 85 C, res and cap
low) and ff_cold (ff, 1.98 V, -40 C, res and cap low). Source: "extracted" means a whole-biquad bench with
int_bp as Magic extracted it (capacitance only) and every other block on its schematic with estimated wire
loads; signoff's own tables label these "on the schematic", because the configuration is of kind models, but
each run's cells.spice holds int_bp's extraction. "schematic" means a block bench on schematics, with int_bp's
wire loads taken from its extraction where it loads the block.

Filter, codes 8/8 before trim unless stated:

| figure | limit (row) | tt | ss_cold | ss_hot | ff_hot | ff_cold | source |
|---|---|---|---|---|---|---|---|
| f0 before trim (kHz) | 485 to 515 at tt (ring_tt), 465 to 535 (ring_all) | 492.66 | 493.28 | 493.16 | 491.06 | 491.43 | extracted, ringdown bench |
| Q before trim | - | 5.039 | 4.977 | 4.991 | 5.099 | 5.093 | extracted, ringdown bench |
| trim codes, fcode / qcode | - | 7 / 9 | 7 / 8 | 7 / 8 | 6 / 10 | 6 / 10 | extracted, trim bench |
| f0 after trim (kHz) | 492.5 to 507.5 (f0_trim, both configurations) | 497.95 | 498.34 | 498.22 | 501.66 | 502.04 | extracted, trim bench |
| Q after trim | 4.8 to 5.2 (q_trim) | 4.968 | 5.028 | 5.042 | 5.002 | 4.999 | extracted, trim bench |
| HD3 at 500 kHz (dBc) | at most -60 (hd3), -66 stretch | -93.0 | -75.6 | -75.2 | -81.2 | -98.5 | extracted, tone bench |
| output swing for HD3 (Vpp, differential) | at least 1.0 (hd3_swing) | 1.293 | 1.282 | 1.282 | 1.300 | 1.301 | extracted, tone bench |
| output noise, 450 to 550 kHz (uV rms, differential) | - | 124.9 | 110.0 | 136.7 | 146.3 | 111.2 | estimate, noise bench, int_bp extracted |
| dynamic range, 1 Vpp to that noise (dB) | at least 66 (dr) | 69.04 | 70.14 | 68.26 | 67.66 | 70.05 | estimate, noise bench, int_bp extracted |
| supply power, clock running (mW) | at most 5.5 at tt (power) | 4.86 | - | - | - | - | extracted, power bench |
| bias start-up after a supply ramp (us) | at most 5 (startup) | 0.00 | 1.33 | 0.73 | 0.02 | 0.30 | schematic, startup bench |

Q after trim across 5 mismatch samples at tt (q_trim_mc, 4.8 to 5.2): 4.9672 to 4.9695, extracted, trim bench.
The trim bench chooses its codes from its ring-down at 1.8 V and 27 C with the corner's process, as the
tester does at typical, and confirms at the corner.

OTA and clocks (the project's own block rows):

| figure | limit (row) | tt | ss_cold | ss_hot | ff_hot | ff_cold | source |
|---|---|---|---|---|---|---|---|
| OTA DC gain, loaded (dB) | at least 45 (ota_gain) | 55.40 | 57.22 | 57.21 | 51.68 | 52.31 | schematic, ota_ac |
| OTA gain-bandwidth product at 2 MHz (MHz) | at least 60 (ota_gbw) | 73.6 | 62.4 | **55.7, missed** | 89.2 | 99.4 | schematic, ota_ac |
| OTA phase margin, both integrators, both phases (deg) | at least 60 (pm) | 82.9 | 84.7 | 83.2 | 83.1 | 82.7 | schematic, ota_ac |
| CM loop phase margin (deg) | at least 45 (cm_pm) | 87.4 | 87.2 | 88.1 | 87.5 | 86.3 | schematic, ota_ac |
| OTA tail headroom (V) | at least 0.25 (ota_tail) | 0.555 | 0.260 | 0.481 | 0.831 | 0.636 | schematic, ota_ac |
| OTA settling over a phase's last 5 ns, clocked (%) | at most 0.1 (ota_settle) | 0.004 | 0.029 | 0.067 | 0.004 | 0.009 | extracted, ota_settle |
| least Vds - Vdsat of the OTAs' current sources, clocked (mV) | at least 0 (ota_headroom) | 95.5 | 57.7 | 95.2 | 126.8 | 90.2 | extracted, ota_settle |
| tgate on-resistance, 0.3 to 1.3 V (Ohm) | at most 480 (tgate_ron) | 117 | 407 | 205 | 81 | 71 | schematic, tgate_ron |
| p1/p2 non-overlap (ns) | 1.5 to 4 (clk_nonoverlap) | 2.49 | 3.30 | 3.64 | 2.07 | 1.71 | schematic, clkgen |
| lag of p1d, p2d behind p1, p2 (ns) | 0.5 to 1 (clk_lag_min, clk_lag_max) | 0.70 to 0.73 | 0.90 to 0.97 | 0.88 to 0.95 | 0.58 to 0.63 | 0.55 to 0.56 | schematic, clkgen |
| clock generator power (mW) | at most 0.3 (clk_power) | 0.106 | 0.078 | 0.087 | 0.153 | 0.126 | schematic, clkgen |

p1 is high while clk is high at every corner (clk_polarity). The noise probe (noise_probe, 0.8 to 1.25, tt)
read 0.987: the gain at B of an error gated into int_bp's summing nodes, over the noise estimate's transfer,
extracted. ota_gbw is missed at ss_hot; it stands in `signoff/pending` with three recorded attempts
(`doc/design_notes.md`). Settling, the figure that the budget stands for, holds at every corner.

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

So fcode steps f0 by about 1 % and qcode steps Q by about 2 %.

At the five corners the trim bench chose fcode 7 and qcode 9 at tt, 7 and 8 at ss_cold and ss_hot, and 6
and 10 at ff_hot and ff_cold (Electrical characteristics); all 20 mismatch samples at tt chose 7 and 9.

## Spreads before and after trim

`make trim-spread` ran the tester's trim on 20 fixed-seed mismatch samples at tt (signoff's seeds 1 to 20;
int_bp extracted, the rest on schematics), on 2026-12-25 with the design of the CI run above. Every sample
ran, and `doc/trim_spread.md` lists each with its run.

| figure | mean | sigma | least | greatest | unit |
|---|---|---|---|---|---|
| f0 before trim, codes 8/8 | 492.653 | 0.042 | 492.584 | 492.726 | kHz |
| Q before trim, codes 8/8 | 5.0392 | 0.0011 | 5.0369 | 5.0417 | |
| f0 after trim | 497.932 | 0.046 | 497.850 | 498.008 | kHz |
| Q after trim | 4.9684 | 0.0012 | 4.9656 | 4.9704 | |

No sample fell outside f0_trim (492.5 to 507.5 kHz) or q_trim (4.8 to 5.2) after trim. The spread is small
because every ratio is set by counts of one 10 x 10 um MIM unit (3 to 50 a capacitor, and 2.62 um units for
Cd and the q bank). The trim's own step (about
1 % in f0, 2 % in Q) sets where the trimmed figures land, not the mismatch: after trim f0 sits 0.4 % below
500 kHz and Q 0.6 % below 5 at tt.

## Power and area

Supply power with the clock running, at tt: 4.86 mW (power bench, extracted; the mean supply current over 2 us
after 3 us of running, from a transient). The clock generator's own share is 0.106 mW at tt and at most
0.153 mW over the corners (clkgen bench, schematic), and bias_gen draws 113 uA at tt (the startup bench's
conducting state, schematic). The power row is judged at tt alone; the whole macro's power was not run at
the other corners.

| part | area | source |
|---|---|---|
| int_bp | 580.5 x 239.9 um, 0.139 mm2 (int_bp.area_um2 = 139264 um2) | drawn, `signoff run signoff/int_bp.toml` |
| int_lp | about 0.14 mm2 | estimate: the same OTA, CMFB and switches as int_bp, and 95 capacitor units a side against int_bp's 95 and its small units |
| reference decoupling (20 pF of MIM) | about 0.015 mm2 | estimate: 2.06 fF/um2 with half again for spacing |
| clkgen, bias_gen, cm_ref | about 0.02 mm2 | estimate, an allowance; not drawn |
| macro | about 0.31 mm2 | estimate, before the macro's ring and its wiring |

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

From the CI run named under Electrical characteristics:

| corner | A (dB) | cx, int_bp (fF) | f0, transistors (kHz) | f0, model (kHz) | f0 error (%) | Q, transistors | Q, model | Q at A = 40 dB | LDI Q, measured A | LDI Q at A = 40 dB |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 55.40 | 615 | 492.663 | 492.727 | 0.013 | 5.039 | 5.049 | 5.001 | 4.947 | 4.551 |
| ss_cold | 57.22 | 622 | 493.277 | 493.412 | 0.027 | 4.977 | 4.995 | 5.049 | 4.914 | 4.508 |
| ss_hot | 57.21 | 601 | 493.159 | 493.411 | 0.051 | 4.991 | 4.995 | 5.049 | 4.914 | 4.508 |
| ff_hot | 51.68 | 614 | 491.055 | 491.229 | 0.036 | 5.099 | 5.104 | 5.007 | 4.946 | 4.595 |
| ff_cold | 52.31 | 632 | 491.433 | 491.469 | 0.007 | 5.093 | 5.104 | 5.007 | 4.956 | 4.595 |

The Q columns at measured A are at codes 8/8, before trim; the 40 dB columns are at the codes that each
loop's own ring-down at 8/8 trims to. At A = 40 dB the isebiq loop's Q stays within 1 % of 5, while the LDI
loop's falls 8 to 10 %: the C13 integrators' phase error goes as 1/A squared, the LDI's as 1/A.

The model's self-checking bench (`model/tb_isebiq.sv`, Icarus, run by `make test`) checks a known-answer
ring-down at ideal gain against the pole equation (within 0.1 %; both print f0 495.009 kHz and Q 5.0470), the
trim codes' moves listed under Trim, a reset with no x or NaN on any output, and a cascade of two. At A = 100
it reads a Q error of 0.080 % for this loop against -10.67 % for the LDI loop.

## Plots

The ring-down at tt, as `make sim` draws it from the whole biquad (drawn by `isebiq/plot.py` from the CI run's
ringdown bench at tt, int_bp extracted): the differential output in grey, and in red its samples at clk's
falling edges, which are the filter's output.

![ring-down at tt](ringdown.png)

The magnitude response at tt from transistor tone runs, one run a frequency from 400 to 600 kHz
(`make response`, int_bp extracted, codes 8/8 before trim, a 0.4 Vpp tone; every point with its run in
`doc/response.md`). The largest measured gain is 0.749 dB at 490 kHz, and the gain is 3 dB below it at about
446 and 544 kHz (linear between the measured points), a bandwidth that matches the ring-down's Q of 5.04 at
f0 492.7 kHz.

![gain against frequency at tt](response.png)

The spectrum of the tone bench's 64 Hann-windowed samples at tt (`make timing`, from the CI run's tone bench
at tt, int_bp extracted), with the bins that the hd3 row reads marked:

![HD3 spectrum at tt](hd3_spectrum.png)

int_bp as drawn by `layout/int_bp.tcl` (`make layout-png`), 580.5 x 239.9 um:

![int_bp layout](int_bp_layout.png)

f0 and Q of 20 mismatch samples at tt, before and after trim (`make trim-spread`):

![trim spread](trim_spread.png)

## What was not run

- Noise: dr is an estimate from kT/C and `.noise` in each phase's frozen network, through each source's own
  discrete-time transfer. ngspice has no periodic noise analysis, so no noise was simulated in a transient.
  The probe bench checks two of the transfers on transistors (row noise_probe).
- Layout: only int_bp is drawn. int_lp, clkgen, bias_gen, cm_ref and the top level are schematics with
  estimated wire loads, and their area above is an estimate.
- Mismatch: the 5-sample run of q_trim_mc and the 20-sample trim spread are at tt only; no mismatch run was
  made at the other corners.
- The magnitude response and the HD3 spectrum are at tt only; the other corners have the hd3 row's one
  tone each.
- The model leaves out settling, slewing, noise, clock feedthrough and the p1d tgates' charge at the end of
  p1; it was compared with the transistors on f0 only (model_agree).
- ota_gbw, the project's own budget row, is missed at ss_hot and stays open in `signoff/pending`, with its
  three recorded attempts in `doc/design_notes.md`.
