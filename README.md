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

Every figure below comes from one `signoff run signoff/isebiq.toml` (the run `make check` makes in CI),
simulated on the schematics with estimated wire loads at tt, ss_cold (1.62 V, -40 C), ss_hot (1.62 V,
85 C) and ff_hot (1.98 V, 85 C). Nothing is extracted yet, and the model is not built yet. The range is
the least and greatest value over the corners.

| row | figure | limit | result | source |
|---|---|---|---|---|
| ring_tt | f0 before trim, codes 8/8, tt | 485 to 515 kHz | 497.99 kHz | schematic |
| ring_all | f0 before trim, codes 8/8 | 465 to 535 kHz | 497.02 to 497.99 kHz | schematic |
| f0_trim | f0 after trim | 492.5 to 507.5 kHz | 497.68 to 502.24 kHz | schematic |
| q_trim | Q after trim | 4.8 to 5.2 | 4.981 to 5.022 | schematic |
| q_trim_mc | Q after trim, 5 mismatch samples at tt | 4.8 to 5.2 | 4.980 to 4.983 | schematic |
| hd3 | HD3 at 500 kHz | at most -60 dBc | -67.4 to -66.8 dBc | schematic |
| hd3_swing | output swing for hd3 | at least 1 Vpp | 1.171 to 1.193 Vpp | schematic |
| hd3_stretch | HD3, stretch | at most -66 dBc | -66.8 dBc worst (met) | schematic |
| dr | dynamic range over 450 to 550 kHz | at least 66 dB | 67.5 to 70.5 dB | estimate from kT/C and .noise on the schematic |
| pm | OTA phase margin, lowest of both integrators in both phases | at least 60 deg | 86.6 to 87.3 deg | schematic |
| cm_pm | CM loop phase margin, same four loops | at least 45 deg | 64.0 to 71.7 deg | schematic |
| power | supply power, clock running, 1.8 V, 27 C | at most 5.5 mW | 3.29 mW | schematic |
| startup | bias start-up after a fast and a slow supply ramp | at most 5 us | 0 to 0.25 us | schematic |
| model_agree | model f0 against transistors | within 1 % | not built | |
| q_a40 | Q with A = 40 dB, stretch | 4.8 to 5.2 | not built | |

The project's own rows hold the block budgets:

| row | figure | limit | result | source |
|---|---|---|---|---|
| ota_gain | OTA DC gain, loaded | at least 45 dB | 54.5 to 56.9 dB | schematic |
| ota_gbw | OTA unity-gain frequency | at least 60 MHz | 48.7 to 81.5 MHz (missed at ss_hot and ss_cold, pending) | schematic |
| ota_tail | OTA tail headroom | at least 0.25 V | 0.250 to 0.820 V | schematic |
| tgate_ron | tgate R_on over 0.3 to 1.3 V | at most 600 Ohm | 104 to 543 Ohm | schematic |
| clk_nonoverlap | p1/p2 non-overlap | 1.5 to 4 ns | 1.97 to 3.67 ns | schematic |
| clk_lag_min, clk_lag_max | lag of p1d, p2d | 0.5 to 1 ns | 0.508 to 0.986 ns | schematic |
| clk_polarity | p1 high while clk is high | 1 | 1 | schematic |
| clk_power | clock generator power | at most 0.3 mW | 0.062 to 0.120 mW | schematic |

The dynamic range is an estimate, because ngspice has no periodic noise analysis and its devices make no
noise in a transient. The noise bench adds the kT/C of every switched capacitor and the OTAs' closed-loop
noise in each frozen phase, integrated over the whole band as a variance per sample, each through its own
discrete-time transfer to the output (`isebiq/noisebench.py`).

Open items, such as the model, the drawn integrator and the missed GBW budget, are listed in
`signoff/pending`. A whole CI run (`.ci/run` on a clean clone) took 377 s on this machine's 8 cores, 42 minutes of CPU.

The ring-down at tt from the same run, as `make sim` draws it (`isebiq/plot.py`): the differential
output in grey, and in red its samples at clk's falling edges, which are the filter's output. Between them
the grey trace shows what bpp/bpn carry in p2.

![ring-down at tt](doc/ringdown.png)

## Commands

| command | what it does |
|---|---|
| `make sim` | the whole biquad on transistors at typical: one ring-down at codes 8/8, prints f0 and Q, writes `build/ringdown.png` |
| `make check` | CI's test: netlists from the schematics, the measurement tests, then `signoff run signoff/isebiq.toml` on every corner |
| `make trim` | the tester's trim at typical, as the trim bench runs it |
| `make generate` | rewrites the schematics and OTA decks that scripts type out (`xschem/generate/`, `benches/generate_ota_decks.py`) |

The project needs `signoff`, its sign-off command, as well as ngspice, xschem and the SKY130 PDK under
`$PDK_ROOT`. Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. `SIGNOFF OPEN` means
that every failure is listed in `signoff/pending`, which CI prints. `.ci/run` installs what is missing
and runs `make check`.

## Ports

| pin | direction | function |
|---|---|---|
| inp, inn | in | differential input, common mode vdd/2, sampled in p1 |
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
   (`isebiq/trim.py`). The f bank scales C25 of int_lp by 0.84 + 0.02 k, the q bank scales Cd the same way.
3. Ring down once more with the chosen codes to confirm.

The codes stay fixed afterwards, and the trim bench holds them for its confirming ring-down at every
corner.

## Layout and area

Not drawn yet. The schematics hold about 80 pF of MIM, 20 pF of it the references' decoupling, or about
40,000 um2 at 2 fF/um2, so the macro is expected near 0.08 mm2.
