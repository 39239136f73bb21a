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

RESULTS_TABLE

## Commands

| command | what it does |
|---|---|
| `make sim` | the whole biquad on transistors at typical: one ring-down at codes 8/8, prints f0 and Q, writes `build/ringdown.png` |
| `make check` | CI's test: netlists from the schematics, the measurement tests, then `signoff run signoff/isebiq.toml` on every corner |

The project needs `signoff`, its sign-off command, as well as ngspice, xschem and the SKY130 PDK under
`$PDK_ROOT`. Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. `SIGNOFF OPEN` means
that every failure is listed in `signoff/pending`, which CI prints. `.ci/run` installs what is missing
and runs `make check`.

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
   (`isebiq/trim.py`). The f bank scales C25 of int_lp by 0.84 + 0.02 k, the q bank scales Cd the same way.
3. Ring down once more with the chosen codes to confirm.

The codes stay fixed afterwards, and the trim bench holds them for its confirming ring-down at every
corner.

## Layout and area

Not drawn yet. The capacitors total about 62 pF of MIM (about 31,000 um2), so the macro is expected near
0.07 mm2.
