alolin model equations in plain SPICE

@PARAMS@

* two tones of equal available power, the first also the AC source
vtone1 emf mid dc 0 ac 1 sin(0 @AMPLITUDE@ 2.43e9)
vtone2 mid 0 dc 0 sin(0 @AMPLITUDE@ 2.45e9)
rsrc emf rfin 50
cload rfout 0 150f

* input network
lgate rfin gate_coil {lgate}
rgate gate_coil g_ext {rgate}
cdc g_ext g {cdc}
rb g 0 {rb}
ccoupling g ga {cc}
rba ga 0 {rba}
raux sa s {raux}
lsource s source_coil {lsource}
rsource source_coil 0 {rsource}

* M1 and the auxiliary, each from x to its own source
* Powers are written as products because ngspice's ** takes the magnitude of a negative base.
bm1 x s i = {m1_g1}*v(g,s) + {m1_g2}*v(g,s)*v(g,s) + {m1_g3}*v(g,s)*v(g,s)*v(g,s)
+ + {m1_d}*v(x,s) + {m1_gd}*v(g,s)*v(x,s) + {m1_dd}*v(x,s)*v(x,s)
+ + {m1_ggd}*v(g,s)*v(g,s)*v(x,s) + {m1_gdd}*v(g,s)*v(x,s)*v(x,s) + {m1_ddd}*v(x,s)*v(x,s)*v(x,s)
bm3 x sa i = {m3_g1}*v(ga,sa) + {m3_g2}*v(ga,sa)*v(ga,sa) + {m3_g3}*v(ga,sa)*v(ga,sa)*v(ga,sa)
+ + {m3_d}*v(x,sa) + {m3_gd}*v(ga,sa)*v(x,sa) + {m3_dd}*v(x,sa)*v(x,sa)
+ + {m3_ggd}*v(ga,sa)*v(ga,sa)*v(x,sa) + {m3_gdd}*v(ga,sa)*v(x,sa)*v(x,sa) + {m3_ddd}*v(x,sa)*v(x,sa)*v(x,sa)

* cascode, with u = -v(x) and v = v(d)
bm2 d x i = -{m2_u}*v(x) + {m2_v}*v(d) + {m2_uu}*v(x)*v(x) - {m2_uv}*v(x)*v(d) + {m2_vv}*v(d)*v(d)
+ - {m2_uuu}*v(x)*v(x)*v(x) + {m2_uuv}*v(x)*v(x)*v(d) - {m2_uvv}*v(x)*v(d)*v(d) + {m2_vvv}*v(d)*v(d)*v(d)

* tank
ldrain d drain_coil {ldrain}
rdrain drain_coil 0 {rdrain}
rsh d 0 {rsh}

* follower into the load, with w = v(d,rfout) and o = v(rfout)
bsf 0 rfout i = {sf_w}*v(d,rfout) + {sf_o}*v(rfout) + {sf_ww}*v(d,rfout)*v(d,rfout)
+ + {sf_wo}*v(d,rfout)*v(rfout) + {sf_oo}*v(rfout)*v(rfout) + {sf_www}*v(d,rfout)*v(d,rfout)*v(d,rfout)
+ + {sf_wwo}*v(d,rfout)*v(d,rfout)*v(rfout) + {sf_woo}*v(d,rfout)*v(rfout)*v(rfout) + {sf_ooo}*v(rfout)*v(rfout)*v(rfout)

* fixed capacitances
cxd x d {cxd}
cgs_sf d rfout {cgs_sf}
c_ext g_ext 0 {c_ext}
c_s s 0 {c_s}
c_sa sa 0 {c_sa}
c_x x 0 {c_x}
c_d d 0 {c_d}
c_out rfout 0 {c_out}

* gate charges and transcapacitances
* A B-source ddt() reads zero in an AC analysis, so each charge q (in fC) is put
* across a 1 fF capacitor instead and the capacitor current is copied into its branch.
bq_gs1 q_gs1 0 v = 1e15*({cgs1}*v(g,s) + 0.5*{cgs1_v}*v(g,s)*v(g,s))
cq_gs1 q_gs1 k_gs1 1f
vq_gs1 k_gs1 0 0
fq_gs1 g s vq_gs1 1

bq_gd1 q_gd1 0 v = 1e15*({cgd1}*v(g,x) + 0.5*{cgd1_v}*v(g,s)*v(g,s))
cq_gd1 q_gd1 k_gd1 1f
vq_gd1 k_gd1 0 0
fq_gd1 g x vq_gd1 1

bq_gs3 q_gs3 0 v = 1e15*({cgs3}*v(ga,sa) + 0.5*{cgs3_v}*v(ga,sa)*v(ga,sa))
cq_gs3 q_gs3 k_gs3 1f
vq_gs3 k_gs3 0 0
fq_gs3 ga sa vq_gs3 1

bq_gd3 q_gd3 0 v = 1e15*({cgd3}*v(ga,x) + 0.5*{cgd3_v}*v(ga,sa)*v(ga,sa))
cq_gd3 q_gd3 k_gd3 1f
vq_gd3 k_gd3 0 0
fq_gd3 ga x vq_gd3 1

bq_g q_g 0 v = 1e15*({c_g}*v(g) + 0.5*{cg_v}*v(g,s)*v(g,s))
cq_g q_g k_g 1f
vq_g k_g 0 0
fq_g g 0 vq_g 1

bq_ga q_ga 0 v = 1e15*({c_ga}*v(ga) + 0.5*{cga_v}*v(ga,sa)*v(ga,sa))
cq_ga q_ga k_ga 1f
vq_ga k_ga 0 0
fq_ga ga 0 vq_ga 1

bq_m1 q_m1 0 v = 1e15*{cm1}*v(g,s)
cq_m1 q_m1 k_m1 1f
vq_m1 k_m1 0 0
fq_m1 s x vq_m1 1

bq_m3 q_m3 0 v = 1e15*{cm3}*v(ga,sa)
cq_m3 q_m3 k_m3 1f
vq_m3 k_m3 0 0
fq_m3 sa x vq_m3 1

* follower charge, into rfout
bq_sf q_sf 0 v = 1e15*{sf_www_c}*v(d,rfout)*v(d,rfout)*v(d,rfout)
cq_sf q_sf k_sf 1f
vq_sf k_sf 0 0
fq_sf 0 rfout vq_sf 1

* tolerances as in the model two-tone
.options reltol=1e-5 abstol=1e-14 vntol=1e-9

.control
set num_threads=1
save v(rfout) v(rfin)
tran 4p 120n 0 4p
write equations_tran.raw v(rfout)
ac lin 1 2.44e9 2.44e9
write equations_ac.raw v(rfout) v(rfin)
.endc
.end
