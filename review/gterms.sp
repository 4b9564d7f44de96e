alolin g-term sweeps

.include spice/alolin_lna.spice
.include spice/trim.spice
.param vdd = 1.8 trim_corner = 0
.include benches/fixture.spice

rsrc rfin 0 50
xdut rfin rfout vdd 0 iref b0 b1 b2 b3 vbm_o vbm vba_o vba alolin_wiring
cload rfout 0 150f
vm1 vbm vbm_o 0
vm3 vba vba_o 0

.control
save @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xaux.xm3.msky130_fd_pr__nfet_01v8[id] v(vbm) v(vba) v(b0) v(b3)
op
print @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xaux.xm3.msky130_fd_pr__nfet_01v8[id] v(vbm) v(vba)
let c = 0
while c < 3
  alterparam code = $&c
  reset
  op
  print v(b0) v(b1) v(vba) @m.xdut.xaux.xm3.msky130_fd_pr__nfet_01v8[id]
  dc vm1 -0.09 0.09 2m
  write m1_{$&c}.raw @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id]
  let c = c + 1
end
.endc
.end
