alolin noise figure

.include spice/alolin_lna.spice
.include spice/trim.spice
.param vdd = 1.8 trim_corner = 0
.include benches/fixture.spice

* noiseless source resistor: the source noise is taken at 290 K in the post
vsrc emf 0 dc 0 ac 1
rsrc emf rfin 50 noisy=0
xdut rfin rfout vdd 0 iref en b0 b1 b2 b3 alolin_lna
cload rfout 0 150f

.control
noise v(rfout) vsrc lin 17 2.40e9 2.48e9
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end
