# Output timing

Written by `make timing` (isebiq/timing.py) from the ring-down runs of a finished `signoff run`; do not edit.

| Corner | Valid from (ns after clk rises) | Valid until (ns after clk falls) | Step at clk fall (mV) |
|---|---|---|---|
| tt | 28.0 | 0.99 | 50.1 |
| ss_cold | 31.6 | 1.34 | 21.5 |
| ss_hot | 37.4 | 1.30 | 39.9 |
| ff_hot | 23.4 | 0.80 | 69.7 |
| ff_cold | 22.9 | 0.72 | 60.9 |
| worst | 37.4 | 0.72 | 69.7 |

Read from `/tmp/ci.qfKU/isebiq/build/signoff/isebiq/spec/ringdown/tt/ringdown.txt`, `/tmp/ci.qfKU/isebiq/build/signoff/isebiq/spec/ringdown/ss_cold/ringdown.txt`, `/tmp/ci.qfKU/isebiq/build/signoff/isebiq/spec/ringdown/ss_hot/ringdown.txt`, `/tmp/ci.qfKU/isebiq/build/signoff/isebiq/spec/ringdown/ff_hot/ringdown.txt`, `/tmp/ci.qfKU/isebiq/build/signoff/isebiq/spec/ringdown/ff_cold/ringdown.txt`.
