# Trim spread

The tester's trim (the trim bench: a ring-down at codes 8/8 at 1.8 V and 27 C, both codes chosen from it, and a
confirming ring-down at the chosen codes) was run on each mismatch sample at typical (tt). Before trim is the
ring-down at codes 8/8, after trim the confirming one.

Written by `make trim-spread` from `signoff sim benches/extra.toml trim --corner tt --samples 20 --seed 0` on
2026-12-26. Every sample is listed, failures too. The runs simulated int_bp as extracted by Magic with its parallel
fingers merged, with ota_fc, cmfb_sc, tgate, capbank4_f, capbank4_q, clkgen, bias_gen and cm_ref from their
schematics.

| Seed | f0 before (kHz) | Q before | fcode | qcode | f0 after (kHz) | Q after | Run |
|---|---|---|---|---|---|---|---|
| 1 | 492.724 | 5.0406 | 7 | 9 | 498.012 | 4.9689 | build/spread/spec/trim/tt_sample_1 |
| 2 | 492.771 | 5.0413 | 7 | 9 | 498.046 | 4.9698 | build/spread/spec/trim/tt_sample_2 |
| 3 | 492.794 | 5.0423 | 7 | 9 | 498.075 | 4.9712 | build/spread/spec/trim/tt_sample_3 |
| 4 | 492.708 | 5.0408 | 7 | 9 | 497.999 | 4.9686 | build/spread/spec/trim/tt_sample_4 |
| 5 | 492.736 | 5.0421 | 7 | 9 | 498.029 | 4.9695 | build/spread/spec/trim/tt_sample_5 |
| 6 | 492.701 | 5.0396 | 7 | 9 | 497.987 | 4.9679 | build/spread/spec/trim/tt_sample_6 |
| 7 | 492.651 | 5.0418 | 7 | 9 | 497.927 | 4.9709 | build/spread/spec/trim/tt_sample_7 |
| 8 | 492.679 | 5.0410 | 7 | 9 | 497.972 | 4.9693 | build/spread/spec/trim/tt_sample_8 |
| 9 | 492.705 | 5.0410 | 7 | 9 | 497.987 | 4.9685 | build/spread/spec/trim/tt_sample_9 |
| 10 | 492.703 | 5.0419 | 7 | 9 | 497.980 | 4.9708 | build/spread/spec/trim/tt_sample_10 |
| 11 | 492.770 | 5.0412 | 7 | 9 | 498.043 | 4.9698 | build/spread/spec/trim/tt_sample_11 |
| 12 | 492.719 | 5.0407 | 7 | 9 | 498.009 | 4.9698 | build/spread/spec/trim/tt_sample_12 |
| 13 | 492.727 | 5.0408 | 7 | 9 | 498.013 | 4.9695 | build/spread/spec/trim/tt_sample_13 |
| 14 | 492.552 | 5.0409 | 7 | 9 | 497.851 | 4.9694 | build/spread/spec/trim/tt_sample_14 |
| 15 | 492.668 | 5.0423 | 7 | 9 | 497.943 | 4.9718 | build/spread/spec/trim/tt_sample_15 |
| 16 | 492.635 | 5.0415 | 7 | 9 | 497.917 | 4.9695 | build/spread/spec/trim/tt_sample_16 |
| 17 | 492.746 | 5.0419 | 7 | 9 | 498.028 | 4.9693 | build/spread/spec/trim/tt_sample_17 |
| 18 | 492.768 | 5.0424 | 7 | 9 | 498.039 | 4.9714 | build/spread/spec/trim/tt_sample_18 |
| 19 | 492.587 | 5.0429 | 7 | 9 | 497.890 | 4.9683 | build/spread/spec/trim/tt_sample_19 |
| 20 | 492.657 | 5.0421 | 7 | 9 | 497.959 | 4.9687 | build/spread/spec/trim/tt_sample_20 |
| none (no mismatch) | 492.700 | 5.0406 | 7 | 9 | 497.987 | 4.9688 | build/spread/spec/trim/tt |

Over the 20 samples that ran (of 20):

| Figure | Mean | Sigma | Least | Greatest | Unit |
|---|---|---|---|---|---|
| f0 before trim | 492.7000 | 0.0621 | 492.5520 | 492.7940 | kHz |
| Q before trim | 5.0415 | 0.000805 | 5.0396 | 5.0429 |  |
| f0 after trim | 497.9853 | 0.057 | 497.8510 | 498.0750 | kHz |
| Q after trim | 4.9696 | 0.00109 | 4.9679 | 4.9718 |  |

After trim against the locked rows:

| Row | Least allowed | Greatest allowed | Least | Greatest | Samples outside | Unit |
|---|---|---|---|---|---|---|
| f0_trim | 492.5 | 507.5 | 497.8510 | 498.0750 | 0 of 20 | kHz |
| q_trim | 4.8 | 5.2 | 4.9679 | 4.9718 | 0 of 20 |  |

![f0 and Q before and after trim](trim_spread.png)
