alolin device terms over the auxiliary code

.include spice/alolin_lna.spice
.include spice/trim.spice
.param vdd = 1.8 trim_corner = 0
.csparam table_code = code
.include benches/fixture.spice

* source and load as in the sign-off benches
vsrc emf 0 dc 0 ac 1
rsrc emf rfin 50
cload rfout 0 150f

* bias feeds opened by an offset source each
xdut rfin rfout vdd vdd 0 iref en b0 b1 b2 b3 vbm_o vbm vba_o vba alolin_wiring
voff1 vbm vbm_o 0
voff3 vba vba_o 0

* tight tolerances: the cubic term is about 1 % of the current over the fit, so the
* default reltol can move g3
.options reltol=1e-6 abstol=1e-15 vntol=1e-10

.control
print table_code

* Ls carries the core's current, the same current that M2 passes into d
save i(l.xdut.xls.l1) v(xdut.g) v(xdut.ga)

let code = 0
while code < 16
  alterparam code = $&code
  reset

  * sweep each gate offset alone
  dc voff1 -0.09 0.09 2m
  let core = i(l.xdut.xls.l1)
  write m1_c{$&code}.raw core
  dc voff3 -0.09 0.09 2m
  let core = i(l.xdut.xls.l1)
  write m3_c{$&code}.raw core

  * Cc divider from M1's gate to M3's gate
  ac lin 1 2.44e9 2.44e9
  write divider_c{$&code}.raw v(xdut.g) v(xdut.ga)

  let code = code + 1
end
.endc
.end
