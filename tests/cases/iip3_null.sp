* iip3_null.sp: two -30 dBm tones into a nearly linear cubic, IIP3 +10 dBm, laid out as the iip3 bench
vtone1 s1 0 dc 0 sin(0 10m 2.43g)
vtone2 in s1 dc 0 sin(0 10m 2.45g)
brf rfout 0 v = 10*v(in) - 13.333333*v(in)*v(in)*v(in)
rload rfout 0 1k
.options reltol=1e-7 abstol=1e-15 vntol=1e-12
.control
set num_threads=1
save v(rfout)
tran 4p 120n 0 4p
write iip3.raw v(rfout)
.endc
.end
