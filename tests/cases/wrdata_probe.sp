wrdata format probe for the reader tests (outputs trimmed to a few rows)
V1 a 0 PULSE(0 1 0 1n 1n 5n 10n)
R1 a b 1k
C1 b 0 1p
R2 b c 1k
C2 c 0 1p
.control
set num_threads=1
tran 1n 20n
wrdata plain.txt v(a) v(b) v(c)
set wr_vecnames
wrdata named.txt v(a) v(b) v(c)
set wr_singlescale
wrdata single.txt v(a) v(b) v(c)
.endc
.end
