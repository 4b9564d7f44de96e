* iip3_cubic.sp: two tones into a memoryless cubic, IIP3 -5 dBm for 10 mV tones taken as -30 dBm
vtone1 s1 0 dc 0 sin(0 10m 2.43g)
vtone2 in s1 dc 0 sin(0 10m 2.45g)
brf rfout 0 v = 10*v(in) - 421.6965*v(in)*v(in)*v(in)
rload rfout 0 1k
.options reltol=1e-7 abstol=1e-15 vntol=1e-12
.control
set num_threads=1
tran 5p 110n 0 5p
write iip3.raw v(rfout)
.endc
.end
