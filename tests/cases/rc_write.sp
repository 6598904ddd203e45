* rc step written in both raw formats
vin in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
tran 10p 10n 0 10p
let x = v(out)
let vm = v(in)
let idd = -i(vin)
set filetype=binary
write rc_binary.raw x vm idd
set filetype=ascii
write rc_ascii.raw x vm idd
.endc
.end
