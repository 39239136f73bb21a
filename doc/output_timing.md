# Output timing

Written by `make timing` (isebiq/timing.py) from the ring-down runs of a finished `signoff run`; do not edit.

| Corner | Valid from (ns after clk rises) | Valid until (ns after clk falls) | Step at clk fall (mV) |
|---|---|---|---|
| tt | 28.1 | 0.99 | 50.0 |
| ss_cold | 31.7 | 1.35 | 21.4 |
| ss_hot | 38.5 | 1.29 | 39.7 |
| ff_hot | 23.8 | 0.83 | 69.5 |
| ff_cold | 22.9 | 0.72 | 61.2 |
| worst | 38.5 | 0.72 | 69.5 |

Read from `/work/ci9/build/signoff/isebiq/spec/ringdown/tt/ringdown.txt`, `/work/ci9/build/signoff/isebiq/spec/ringdown/ss_cold/ringdown.txt`, `/work/ci9/build/signoff/isebiq/spec/ringdown/ss_hot/ringdown.txt`, `/work/ci9/build/signoff/isebiq/spec/ringdown/ff_hot/ringdown.txt`, `/work/ci9/build/signoff/isebiq/spec/ringdown/ff_cold/ringdown.txt`.
