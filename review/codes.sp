alolin device terms over the auxiliary code

.include spice/alolin_lna.spice
.include spice/trim.spice
.param vdd = 1.8 trim_corner = 0
.include benches/fixture.spice

* source and load as in the sign-off benches
vsrc emf 0 dc 0 ac 1
rsrc emf rfin 50
cload rfout 0 150f

* bias feeds opened by an offset source each
xdut rfin rfout vdd 0 iref b0 b1 b2 b3 vbm_o vbm vba_o vba alolin_wiring
voff1 vbm vbm_o 0
voff3 vba vba_o 0

.control
let code = 0
while code < 16
  alterparam code = $&code
  reset

  * M1 and M3 drain currents as device [id], because the cascode and the
  * degeneration coil carry both devices' currents and x has no sense branch
  save @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xaux.xm3.msky130_fd_pr__nfet_01v8[id]
  dc voff1 -0.09 0.09 2m
  let m1_id = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id]
  write m1_c{$&code}.raw m1_id
  dc voff3 -0.09 0.09 2m
  let m3_id = @m.xdut.xaux.xm3.msky130_fd_pr__nfet_01v8[id]
  write m3_c{$&code}.raw m3_id

  * Cc divider from M1's gate to M3's gate
  save v(xdut.g) v(xdut.xaux.ga)
  ac lin 1 2.44e9 2.44e9
  write divider_c{$&code}.raw v(xdut.g) v(xdut.xaux.ga)

  let code = code + 1
end
.endc
.end
