# Output timing

Written by `make timing` (isebiq/timing.py) from the ring-down runs of a finished `signoff run`; do not edit.

| Corner | Valid from (ns after clk rises) | Valid until (ns after clk falls) | Step at clk fall (mV) |
|---|---|---|---|
| tt | 28.8 | 0.96 | 57.9 |
| ss_cold | 35.3 | 1.34 | 28.4 |
| ss_hot | 37.9 | 1.26 | 46.3 |
| ff_hot | 23.7 | 0.85 | 73.5 |
| ff_cold | 23.0 | 0.79 | 68.0 |
| worst | 37.9 | 0.79 | 73.5 |

Read from `/tmp/tmp.5z79fKO07o/isebiq/build/signoff/isebiq/spec/ringdown/tt/ringdown.txt`, `/tmp/tmp.5z79fKO07o/isebiq/build/signoff/isebiq/spec/ringdown/ss_cold/ringdown.txt`, `/tmp/tmp.5z79fKO07o/isebiq/build/signoff/isebiq/spec/ringdown/ss_hot/ringdown.txt`, `/tmp/tmp.5z79fKO07o/isebiq/build/signoff/isebiq/spec/ringdown/ff_hot/ringdown.txt`, `/tmp/tmp.5z79fKO07o/isebiq/build/signoff/isebiq/spec/ringdown/ff_cold/ringdown.txt`.
