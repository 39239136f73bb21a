# Response

The table gives the whole biquad's gain and phase at typical (tt, 1.8 V, 27 C), codes 8/8. Each frequency is one
run of benches/response.sp: a tone of 0.4 Vpp differential at the source, ramped in over 4 us from 8 us, and 64
samples of B at clk's falling edges from 32 us. A sine, a cosine and a constant are fitted to B and to the source
at the run's own frequency, and the gain and phase are those of B against the source at the same instants. A
positive phase means that B leads.

Written by `make response` from `signoff sim benches/extra.toml response --corner tt --at ftone=F`, one run a
frequency F, on 2026-12-26. Every run is listed, failures too. The runs simulated int_bp as extracted by Magic with
its parallel fingers merged, with clkgen, bias_gen, cm_ref, ota_fc, cmfb_sc, capbank4_f and tgate from their
schematics.

| Frequency (kHz) | Gain (dB) | Phase (deg) | Output (Vpp) | Run |
|---|---|---|---|---|
| 400 | -6.640 | 55.48 | 0.186 | build/response/400/spec/response/tt_ftone_400000.0 |
| 440 | -2.873 | 38.64 | 0.287 | build/response/440/spec/response/tt_ftone_440000.0 |
| 460 | -0.941 | 24.13 | 0.359 | build/response/460/spec/response/tt_ftone_460000.0 |
| 480 | 0.475 | 3.64 | 0.422 | build/response/480/spec/response/tt_ftone_480000.0 |
| 490 | 0.750 | -8.14 | 0.436 | build/response/490/spec/response/tt_ftone_490000.0 |
| 500 | 0.675 | -19.95 | 0.432 | build/response/500/spec/response/tt_ftone_500000.0 |
| 510 | 0.279 | -30.96 | 0.413 | build/response/510/spec/response/tt_ftone_510000.0 |
| 520 | -0.350 | -40.57 | 0.384 | build/response/520/spec/response/tt_ftone_520000.0 |
| 540 | -1.909 | -55.23 | 0.321 | build/response/540/spec/response/tt_ftone_540000.0 |
| 560 | -3.488 | -65.25 | 0.268 | build/response/560/spec/response/tt_ftone_560000.0 |
| 600 | -6.191 | -77.27 | 0.196 | build/response/600/spec/response/tt_ftone_600000.0 |

The largest gain of the measured points is 0.750 dB, at 490 kHz.

![Gain against frequency](response.png)
