* divider and rc step in batch mode

.subckt divider top mid bottom
r1 top inner 500
r2 inner mid 500
r3 mid bottom 10k tc1=1e-3 tc2=1e-5
.ends

vdc top 0 1
x1 top mid 0 divider

vstep in 0 pulse(0 1 1u 10n 10n 20u 40u)
r4 in out 1k
c1 out 0 1n

.dc temp 0 70 2.5
.tran 10n 12u 0 10n
.end
