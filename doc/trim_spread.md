# Trim spread

The tester's trim (the trim bench: a ring-down at codes 8/8 at 1.8 V and 27 C, both codes chosen from it, and a
confirming ring-down at the chosen codes) was run on each mismatch sample at typical (tt). Before trim is the
ring-down at codes 8/8, after trim the confirming one.

Written by `make trim-spread` from `signoff sim benches/extra.toml trim --corner tt --samples 20 --seed 0` on
2026-12-25. Every sample is listed, failures too. The runs simulated int_bp as extracted by Magic, with ota_fc,
cmfb_sc, tgate, capbank4_f, capbank4_q, clkgen, bias_gen and cm_ref from their schematics.

| Seed | f0 before (kHz) | Q before | fcode | qcode | f0 after (kHz) | Q after | Run |
|---|---|---|---|---|---|---|---|
| 1 | 492.641 | 5.0386 | 7 | 9 | 497.920 | 4.9677 | build/spread/spec/trim/tt_sample_1 |
| 2 | 492.671 | 5.0389 | 7 | 9 | 497.940 | 4.9681 | build/spread/spec/trim/tt_sample_2 |
| 3 | 492.706 | 5.0382 | 7 | 9 | 497.990 | 4.9672 | build/spread/spec/trim/tt_sample_3 |
| 4 | 492.662 | 5.0402 | 7 | 9 | 497.951 | 4.9695 | build/spread/spec/trim/tt_sample_4 |
| 5 | 492.683 | 5.0392 | 7 | 9 | 497.976 | 4.9677 | build/spread/spec/trim/tt_sample_5 |
| 6 | 492.726 | 5.0393 | 7 | 9 | 497.997 | 4.9683 | build/spread/spec/trim/tt_sample_6 |
| 7 | 492.643 | 5.0387 | 7 | 9 | 497.923 | 4.9691 | build/spread/spec/trim/tt_sample_7 |
| 8 | 492.590 | 5.0404 | 7 | 9 | 497.850 | 4.9704 | build/spread/spec/trim/tt_sample_8 |
| 9 | 492.664 | 5.0399 | 7 | 9 | 497.936 | 4.9694 | build/spread/spec/trim/tt_sample_9 |
| 10 | 492.616 | 5.0393 | 7 | 9 | 497.903 | 4.9679 | build/spread/spec/trim/tt_sample_10 |
| 11 | 492.720 | 5.0417 | 7 | 9 | 498.008 | 4.9700 | build/spread/spec/trim/tt_sample_11 |
| 12 | 492.681 | 5.0398 | 7 | 9 | 497.960 | 4.9686 | build/spread/spec/trim/tt_sample_12 |
| 13 | 492.662 | 5.0404 | 7 | 9 | 497.946 | 4.9693 | build/spread/spec/trim/tt_sample_13 |
| 14 | 492.599 | 5.0397 | 7 | 9 | 497.879 | 4.9695 | build/spread/spec/trim/tt_sample_14 |
| 15 | 492.655 | 5.0396 | 7 | 9 | 497.934 | 4.9676 | build/spread/spec/trim/tt_sample_15 |
| 16 | 492.652 | 5.0380 | 7 | 9 | 497.929 | 4.9669 | build/spread/spec/trim/tt_sample_16 |
| 17 | 492.645 | 5.0381 | 7 | 9 | 497.935 | 4.9678 | build/spread/spec/trim/tt_sample_17 |
| 18 | 492.667 | 5.0369 | 7 | 9 | 497.956 | 4.9656 | build/spread/spec/trim/tt_sample_18 |
| 19 | 492.584 | 5.0386 | 7 | 9 | 497.852 | 4.9692 | build/spread/spec/trim/tt_sample_19 |
| 20 | 492.587 | 5.0386 | 7 | 9 | 497.857 | 4.9678 | build/spread/spec/trim/tt_sample_20 |
| none (no mismatch) | 492.663 | 5.0385 | 7 | 9 | 497.945 | 4.9679 | build/spread/spec/trim/tt |

Over the 20 samples that ran (of 20):

| Figure | Mean | Sigma | Least | Greatest | Unit |
|---|---|---|---|---|---|
| f0 before trim | 492.6527 | 0.0415 | 492.5840 | 492.7260 | kHz |
| Q before trim | 5.0392 | 0.00108 | 5.0369 | 5.0417 |  |
| f0 after trim | 497.9321 | 0.0459 | 497.8500 | 498.0080 | kHz |
| Q after trim | 4.9684 | 0.00118 | 4.9656 | 4.9704 |  |

After trim against the locked rows:

| Row | Least allowed | Greatest allowed | Least | Greatest | Samples outside | Unit |
|---|---|---|---|---|---|---|
| f0_trim | 492.5 | 507.5 | 497.8500 | 498.0080 | 0 of 20 | kHz |
| q_trim | 4.8 | 5.2 | 4.9656 | 4.9704 | 0 of 20 |  |

![f0 and Q before and after trim](trim_spread.png)
