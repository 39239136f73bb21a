# HD3 against output swing

The table gives the whole biquad's third harmonic at 500 kHz against its output swing at tt and ss_hot, codes 8/8.
Each row is one run of the tone bench (benches/tone.sp) with the drive set a side at the source and ramped in over
4 us once the common mode has settled, and 64 samples of B at clk's falling edges from 18 us, read through a Hann
window. The output swing is that of the fundamental, and the gain is B's fundamental over that of the input at the
macro's pins. The hd3 row holds HD3 under -60 dBc (-66 dBc stretch) at 1.00 to 1.05 Vpp.

Written by `make hd3-swing` from `signoff sim benches/extra.toml tone --corner C --at vamp=V`, one run a corner C
and drive V, on 2026-12-26. Every run is listed, failures too. The runs simulated int_bp as extracted by Magic with
its parallel fingers merged, with ota_fc, cmfb_sc, tgate, capbank4_f, capbank4_q, clkgen, bias_gen and cm_ref from
their schematics.

| Corner | Drive (V a side) | Output (Vpp) | HD3 (dBc) | Gain (dB) | Run |
|---|---|---|---|---|---|
| tt | 0.116 | 0.500 | -102.6 | 0.655 | build/hd3_swing/tt@0.116/spec/tone/tt_vamp_0.116 |
| tt | 0.174 | 0.750 | -101.5 | 0.654 | build/hd3_swing/tt@0.174/spec/tone/tt_vamp_0.174 |
| tt | 0.238 | 1.026 | -100.6 | 0.653 | build/hd3_swing/tt@0.238/spec/tone/tt_vamp_0.238 |
| tt | 0.29 | 1.250 | -99.4 | 0.652 | build/hd3_swing/tt@0.29/spec/tone/tt_vamp_0.29 |
| tt | 0.348 | 1.500 | -97.5 | 0.651 | build/hd3_swing/tt@0.348/spec/tone/tt_vamp_0.348 |
| tt | 0.464 | 2.000 | -87.1 | 0.648 | build/hd3_swing/tt@0.464/spec/tone/tt_vamp_0.464 |
| ss_hot | 0.116 | 0.496 | -101.9 | 0.583 | build/hd3_swing/ss_hot@0.116/spec/tone/ss_hot_vamp_0.116 |
| ss_hot | 0.174 | 0.744 | -98.0 | 0.583 | build/hd3_swing/ss_hot@0.174/spec/tone/ss_hot_vamp_0.174 |
| ss_hot | 0.238 | 1.018 | -93.0 | 0.583 | build/hd3_swing/ss_hot@0.238/spec/tone/ss_hot_vamp_0.238 |
| ss_hot | 0.29 | 1.240 | -88.0 | 0.582 | build/hd3_swing/ss_hot@0.29/spec/tone/ss_hot_vamp_0.29 |
| ss_hot | 0.348 | 1.488 | -81.9 | 0.581 | build/hd3_swing/ss_hot@0.348/spec/tone/ss_hot_vamp_0.348 |
| ss_hot | 0.464 | 1.980 | -65.2 | 0.564 | build/hd3_swing/ss_hot@0.464/spec/tone/ss_hot_vamp_0.464 |

![HD3 against output swing](hd3_swing.png)
