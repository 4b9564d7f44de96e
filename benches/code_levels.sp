alolin code pin levels

.include spice/alolin_lna.spice
.include spice/trim.spice
.param vdd = 1.8 trim_corner = 0

* code pins at a fraction of vdd: full levels first, then 0.9 vdd and 0.1 vdd
.param bit_high = 1 bit_low = 0

* supply ramps from 0 in 5 us, the code pins with it
vdd vdd 0 pwl(0 0 5u {vdd})
iref vdd iref 10u
ven en 0 pwl(0 0 5u {vdd})
vb0 b0 0 pwl(0 0 5u {vdd*(bit_low + (bit_high - bit_low)*bit0)})
vb1 b1 0 pwl(0 0 5u {vdd*(bit_low + (bit_high - bit_low)*bit1)})
vb2 b2 0 pwl(0 0 5u {vdd*(bit_low + (bit_high - bit_low)*bit2)})
vb3 b3 0 pwl(0 0 5u {vdd*(bit_low + (bit_high - bit_low)*bit3)})

* bias feeds joined in the bench, so that vba is a net of its own
rsrc rfin 0 50
xdut rfin rfout vdd vdd 0 iref en b0 b1 b2 b3 vbm vbm vba_o vba alolin_wiring
vjoin vba_o vba 0

* the code in use, as a voltage for the printout
vcode code_pins 0 {code}
cload rfout 0 150f

.control
save v(vba) v(vdd) v(code_pins) v(b0) v(b1) v(b2) v(b3)
tran 10n 8u 0 10n
meas tran vba_full avg v(vba) from=7u to=8u

* same run with the pins at 0.9 vdd and 0.1 vdd
alterparam bit_high = 0.9
alterparam bit_low = 0.1
reset
tran 10n 8u 0 10n
meas tran vba_weak avg v(vba) from=7u to=8u
meas tran b0_v avg v(b0) from=7u to=8u
meas tran b1_v avg v(b1) from=7u to=8u
meas tran b2_v avg v(b2) from=7u to=8u
meas tran b3_v avg v(b3) from=7u to=8u
meas tran supply_v avg v(vdd) from=7u to=8u
meas tran code avg v(code_pins) from=7u to=8u
let vba_shift_mv = abs(vba_weak - tran1.vba_full) * 1000
print vba_shift_mv
.endc
.end
