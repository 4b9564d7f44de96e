* phasors_rc.sp: two 10 mV tones into a cubic whose third-order term passes an RC low-pass
vtone1 s1 0 dc 0 sin(0 10m 2.43g 0 0 40)
vtone2 in s1 dc 0 sin(0 10m 2.45g 0 0 -75)
bcube cube 0 v = -400*v(in)*v(in)*v(in)
rfilter cube lag 1k
cfilter lag 0 38f
bout out 0 v = 10*v(in) + v(lag)
rload out 0 1k
.options reltol=1e-7 abstol=1e-15 vntol=1e-12
.control
set num_threads=1
tran 4p 120n 0 4p
write phasors.raw v(out)
.endc
.end
