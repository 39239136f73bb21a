# Mismatch before trim

Five fixed-seed mismatch samples of the whole biquad at tt, codes 8/8, from
`signoff sim signoff/isebiq.toml ringdown --corner tt --samples 5` (schematic with estimated wire loads).
B's offset is the level the fitted ring-down settles to. Every sample is listed; none failed to run.

| sample | f0 (kHz) | Q | ring (V peak) | B offset (mV) |
|---|---|---|---|---|
| nominal | 494.054 | 5.0116 | 0.6043 | 0.003 |
| 1 | 494.056 | 5.0111 | 0.6046 | 0.647 |
| 2 | 494.089 | 5.0105 | 0.6025 | -1.770 |
| 3 | 494.120 | 5.0097 | 0.6022 | -1.925 |
| 4 | 494.051 | 5.0116 | 0.6048 | 0.341 |
| 5 | 494.112 | 5.0108 | 0.6050 | 0.489 |

The spread is small: 0.07 kHz in f0 and 0.002 in Q. The kit's MIM mismatch falls with the square root of
the plate area, and each ratio is set by capacitors of 4 to 50 units of 100 um2, so f0 and Q move little.
The offsets are the OTAs' and the switches', which mismatch moves; they were not split by source. The 20-sample spreads
before and after trim, on the extracted int_bp, are in `doc/trim_spread.md`.
