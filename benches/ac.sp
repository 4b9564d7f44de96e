alolin ac gain

.include spice/alolin_lna.spice
.include spice/trim.spice
.param vdd = 1.8 trim_corner = 0

* supply, reference, enable and code
vdd vdd 0 {vdd}
iref vdd iref 10u
ven en 0 {vdd}
vb0 b0 0 {vdd*bit0}
vb1 b1 0 {vdd*bit1}
vb2 b2 0 {vdd*bit2}
vb3 b3 0 {vdd*bit3}

* source, DUT and mixer load
vsrc emf 0 dc 0 ac 1
rsrc emf rfin 50
xdut rfin rfout vdd 0 iref en b0 b1 b2 b3 alolin_lna
cload rfout 0 150f

.control
ac lin 81 2.0e9 2.8e9
let gain = db(v(rfout)/0.5)
meas ac gain_db find gain at=2.44e9
meas ac peak_db max gain
meas ac peak_hz max_at gain

* in-band flatness, max less min over 2.40 to 2.48 GHz (both points of the sweep)
meas ac band_max_db max gain from=2.40e9 to=2.48e9
meas ac band_min_db min gain from=2.40e9 to=2.48e9
let flatness_db = band_max_db - band_min_db
print flatness_db
.endc
.end
