rc low-pass for the raw-file reader
v1 in 0 dc 0 ac 1 pulse(0 1 1u 10n 10n 5u 10u)
r1 in out 1k
c1 out 0 1n
.control
ac dec 10 1k 10meg
write rc_ac.raw v(out)
tran 50n 4u
set filetype=ascii
write rc_tran_ascii.raw v(out) v(in)
.endc
.end
