alolin noise figure at 2.44 GHz

.include spice/alolin_lna.spice
.include spice/trim.spice
.param vdd = 1.8 trim_corner = 0
.include benches/fixture.spice

* noiseless source resistor: the source noise is taken at 290 K below
vsrc emf 0 dc 0 ac 1
rsrc emf rfin 50 noisy=0
xdut rfin rfout vdd 0 iref en b0 b1 b2 b3 alolin_lna
cload rfout 0 150f

.control
noise v(rfout) vsrc lin 3 2.43e9 2.45e9
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum[1]^2/(4*1.380649e-23*290*50))
print nf_db
.endc
.end
