rc step for the raw-file reader
v1 in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out 1k
c1 out 0 1p
.options interp
.control
set filetype=binary
tran 10p 6n
write rc_step_binary.raw v(in) v(out)
set filetype=ascii
write rc_step_ascii.raw v(in) v(out)
.endc
.end
