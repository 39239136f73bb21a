## Real-number model

`model/isebiq.sv` is a real-number SystemVerilog model of the macro for chip simulation. It follows the
charge on both summing nodes of the differential half circuit from phase to phase, as the integrators'
switches connect their capacitors, and solves each node with the OTA settled to Y = -A X. Finite static
gain and the summing-node parasitic are therefore modelled, while settling, slewing, noise, clock
feedthrough and the p1d tgates' charge at the end of p1 are not. `model/isebiq_ldi.sv` is the same loop
built from conventional stray-insensitive integrators (C25 always across X-Y, no C13), kept to show how
much the C13 integrator buys in gain sensitivity.

Both run in Icarus Verilog (`iverilog -g2012`) and are clean in `verilator --lint-only`. The package
`isebiq_tt` at the top of `isebiq.sv` holds the typical values, so that file must be compiled first.

### Pins

The pins are those of the macro, with the supplies reduced to `vdd`. The code pins are vectors here.

| pin | type | function |
|---|---|---|
| inp, inn | real, V | differential input, sampled at clk's falling edge (the end of p1) |
| bpp, bpn | real, V | band-pass output about vdd/2, valid at clk's falling edge (the model holds it through p1); in p2 it carries C13's charge |
| clk | logic | 8 MHz; p1 while clk is high |
| fcode, qcode | logic [3:0] | trims, code 8 nominal; an unknown code reads as 8 |
| vdd | real, V | supply; vcmo = vdd/2 is the output common mode |

The outputs sit at vdd/2 from time 0 and never carry x or NaN. The model updates its output with a
nonblocking assignment at each clk edge, so a stage that samples bpp/bpn at the same falling edge
reads the phase-e value without a race.

### Parameters

Every capacitor is one side of the differential circuit. The defaults, in the package `isebiq_tt`, are
the model bench's figures at tt from the clean-clone CI run at commit 422a8c0, so that the model with its
defaults is the one that bench compared with the transistors at tt. A is the ota_ac deck's gain; the
capacitors are the netlist's MIMs measured at tt, with int_bp's extracted fringe between each capacitor's
plates; cx is the OTA's input capacitance from `benches/ota_cin.sp` (461 fF, in int_bp's phase-e network)
plus the wiring on each summing node: 155 fF from int_bp's extraction, and the 30 fF estimate of int_lp.

| parameter | meaning | unit | default |
|---|---|---|---|
| A | OTA static gain, both OTAs | V/V | 589 (55.40 dB) |
| cx_bp, cx_lp | summing node to ground, int_bp and int_lp | F | 0.6152e-12, 0.4906e-12 |
| c25_bp | integrating capacitor of int_bp | F | 10.858e-12 |
| c13_bp, c13_lp | added capacitor C13 of each integrator (not in isebiq_ldi) | F | 4.167e-12, 3.9149e-12 |
| cin | input branch, C7 type | F | 0.8640e-12 |
| cd | damping branch at qcode 8, bank included, C7 type, crossed | F | 0.8050e-12 |
| cf1 | int_lp to int_bp, C10 type, crossed | F | 4.1045e-12 |
| c25_lp | integrating capacitor of int_lp at fcode 8, bank included | F | 10.302e-12 |
| cf2 | int_bp to int_lp, C10 type | F | 3.9149e-12 |

The banks scale with the codes as C25_lp = c25_lp (0.84 + 0.02 fcode) and Cd = cd (0.84 + 0.02 qcode).
With A large the model reduces to B(n) = (1-d) B(n-1) + k1 L(n-1/2) + g Vin(n-1) and L(n+1/2) =
L(n-1/2) - k2 B(n), where d = Cd/C25_bp, k1 = Cf1/C25_bp, k2 = Cf2/C25_lp and g = Cin/C25_bp.

With finite gain, one integrator's charge equations give a magnitude error of
m = (1/A)(1 + (C7 + C10)/C13 + C13/C25) and a phase error of (1/A)^2 ((C7 + C10)/C25)/(2 tan(wT/2)).

### Example: a fourth-order channel

Two macros in cascade share the clock. The second samples the first's output at clk's falling edge,
the end of p1, where it is valid.

```systemverilog
module channel4 (
  input  real        inp,
  input  real        inn,
  output real        outp,
  output real        outn,
  input  logic       clk,
  input  logic [3:0] fcode1,
  input  logic [3:0] qcode1,
  input  logic [3:0] fcode2,
  input  logic [3:0] qcode2,
  input  real        vdd
);
  real midp, midn;

  isebiq first (.inp(inp), .inn(inn), .bpp(midp), .bpn(midn), .clk(clk), .fcode(fcode1),
                .qcode(qcode1), .vdd(vdd));
  isebiq second (.inp(midp), .inn(midn), .bpp(outp), .bpn(outn), .clk(clk), .fcode(fcode2),
                 .qcode(qcode2), .vdd(vdd));
endmodule
```

Compile it with `iverilog -g2012 model/isebiq.sv channel4.sv ...`. To see the gain sensitivity, replace
`isebiq` with `isebiq_ldi` (compiled after `isebiq.sv`) and set A on both, for example
`isebiq_ldi #(.A(100.0)) first (...)`.

### Checks

`model/tb_isebiq.sv` is a self-checking testbench that prints PASS or FAIL for each check and stops
with `$fatal` on a failure:

```
iverilog -g2012 -o build/tb_isebiq.vvp model/isebiq.sv model/isebiq_ldi.sv model/ring_burst.sv model/tb_isebiq.sv
vvp -n build/tb_isebiq.vvp
```

It drives the same burst as `benches/ringdown.sp` (two cycles of a 500 kHz square wave, 0.7 V
differential peak, edges inside p2) and fits f0 and Q to 80 samples of the ring from 6.2 us, as the
transistor bench does. At A = 1e9 both models give the pole equation's 495.009 kHz and Q 5.0470 within
0.1 %, and every sample follows the difference equations above within 3e-8 of the peak, in a single
macro and in the second of two in cascade. The trims move f0 by +9.24 % at fcode 0 and -6.41 % at 15,
and Q by +19.42 % at qcode 0 and -12.52 % at 15 (the exact pole equation, against the rule of thumb's
+9.1, -6.3, +19 and -12 %).

With the default capacitors, the same run gives:

| A | isebiq f0 | isebiq Q | isebiq_ldi f0 | isebiq_ldi Q |
|---|---|---|---|---|
| 1e9 | 495.009 kHz | 5.0470 | 495.009 kHz | 5.0470 |
| 589 (tt) | 492.736 kHz | 5.0487 | 493.986 kHz | 4.9466 |
| 560 (55 dB) | 492.619 kHz | 5.0488 | 493.933 kHz | 4.9415 |
| 100 (40 dB) | 481.920 kHz | 5.0511 | 489.078 kHz | 4.5087 |

At 40 dB the C13 integrators hold Q within 0.08 %, while the conventional ones lose 10.7 %. Both lose
f0 with gain, the C13 integrators about twice as much, which trim takes up. At A = 589 the defaults
give the model bench's figures at tt (492.727 kHz, Q 5.049; LDI 493.977 kHz, Q 4.947) within 0.002 %. The
model bench (`isebiq/modelbench.py`, the bench `model` of `signoff/isebiq.toml`) reads the parameters at
each corner from block benches and the netlist and compares the model's ring-down with the transistors'.

`isebiq/model.py` runs one ring-down through `model/tb_ring.sv` for Python:

```python
from isebiq import model

times, values = model.run_ring("build/model", {"A": 100.0}, codes=(8, 8), model="ldi")
print(model.ring_figures(times, values))   # f0_khz, q, ring_vpk
```

It compiles the bench for each run (well under a second), passes each parameter with
`iverilog -P tb_ring.NAME=VALUE`, and raises on a missing iverilog or vvp, a compile or run error,
or an output line that is garbled, missing or NaN. `tests/test_model.py` runs the self-checking
testbench, the lint and the runner.
