* raw_probe.sp: rc network written as binary and ascii raw files for the reader tests
vin in 0 dc 0 ac 1 sin(0 0.1 1e9)
vm1 in a 0
r1 a out 100
c1 out 0 1p
.control
set num_threads=1
ac lin 5 1e9 2e9
write raw_probe_bin.raw v(in) v(out) i(vm1)
set appendwrite
tran 20p 2n
write raw_probe_bin.raw v(out)
noise v(out) vin lin 3 1e9 2e9
setplot noise1
write raw_probe_bin.raw inoise_spectrum onoise_spectrum
dc vin -0.1 0.1 0.05
write raw_probe_bin.raw v(out) i(vm1)
unset appendwrite
set filetype=ascii
ac lin 5 1e9 2e9
write raw_probe_ascii.raw v(in) v(out) i(vm1)
set appendwrite
tran 20p 2n
write raw_probe_ascii.raw v(out)
.endc
.end
