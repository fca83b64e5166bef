* divider and rc step for the raw file reader

.subckt divider top mid bottom
r1 top inner 500
r2 inner mid 500
r3 mid bottom 10k tc1=1e-3 tc2=1e-5
.ends

* Divider with a temperature coefficient, tnom 27 C
vdc top 0 1
x1 top mid 0 divider

* Step into 1k and 1n, tau 1 us
vstep in 0 pulse(0 1 1u 10n 10n 20u 40u)
r4 in out 1k
c1 out 0 1n

.control
set num_threads=1

* Write the temperature sweep, binary then ASCII
dc temp 0 70 2.5
let vf = v(mid) * 2
write rc_temp_binary.raw v(mid) v(x1.inner) i(vdc) vf
set filetype=ascii
write rc_temp_ascii.raw v(mid) v(x1.inner) i(vdc) vf
set filetype=binary

* Write the step, binary then ASCII
tran 10n 12u 0 10n
write rc_tran_binary.raw v(out) v(in) i(vstep)
set filetype=ascii
write rc_tran_ascii.raw v(out) v(in) i(vstep)

* Append both plots to one ASCII file
setplot dc1
write rc_both_ascii.raw v(mid) vf
set appendwrite
setplot tran1
write rc_both_ascii.raw v(out)
.endc
.end
