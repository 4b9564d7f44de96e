alolin operating points

.include spice/alolin_lna.spice
.include spice/trim.spice
.param vdd = 1.8 trim_corner = 0
.include benches/fixture.spice

* source and load as in the sign-off benches
vsrc emf 0 dc 0
rsrc emf rfin 50
xdut rfin rfout vdd 0 iref en b0 b1 b2 b3 alolin_lna
cload rfout 0 150f

.control
op
* drain-source voltage, saturation voltage and current of each device
let m1_vds = @m.xdut.xwiring.xrfcore.xm1.msky130_fd_pr__nfet_01v8[vds]
let m1_vdsat = @m.xdut.xwiring.xrfcore.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let m1_ua = @m.xdut.xwiring.xrfcore.xm1.msky130_fd_pr__nfet_01v8[id]*1e6
let m1_gmid = @m.xdut.xwiring.xrfcore.xm1.msky130_fd_pr__nfet_01v8[gm]/(@m.xdut.xwiring.xrfcore.xm1.msky130_fd_pr__nfet_01v8[id])
print m1_vds m1_vdsat m1_ua m1_gmid
let m2_vds = @m.xdut.xwiring.xrfcore.xm2.msky130_fd_pr__nfet_01v8[vds]
let m2_vdsat = @m.xdut.xwiring.xrfcore.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let m2_ua = @m.xdut.xwiring.xrfcore.xm2.msky130_fd_pr__nfet_01v8[id]*1e6
let m2_gmid = @m.xdut.xwiring.xrfcore.xm2.msky130_fd_pr__nfet_01v8[gm]/(@m.xdut.xwiring.xrfcore.xm2.msky130_fd_pr__nfet_01v8[id])
print m2_vds m2_vdsat m2_ua m2_gmid
let m3a_vds = @m.xdut.xwiring.xrfcore.xm3a.msky130_fd_pr__nfet_01v8[vds]
let m3a_vdsat = @m.xdut.xwiring.xrfcore.xm3a.msky130_fd_pr__nfet_01v8[vdsat]
let m3a_ua = @m.xdut.xwiring.xrfcore.xm3a.msky130_fd_pr__nfet_01v8[id]*1e6
let m3a_gmid = @m.xdut.xwiring.xrfcore.xm3a.msky130_fd_pr__nfet_01v8[gm]/(@m.xdut.xwiring.xrfcore.xm3a.msky130_fd_pr__nfet_01v8[id])
print m3a_vds m3a_vdsat m3a_ua m3a_gmid
let mb1_vds = @m.xdut.xwiring.xrfcore.xmb1.msky130_fd_pr__nfet_01v8[vds]
let mb1_vdsat = @m.xdut.xwiring.xrfcore.xmb1.msky130_fd_pr__nfet_01v8[vdsat]
let mb1_ua = @m.xdut.xwiring.xrfcore.xmb1.msky130_fd_pr__nfet_01v8[id]*1e6
let mb1_gmid = @m.xdut.xwiring.xrfcore.xmb1.msky130_fd_pr__nfet_01v8[gm]/(@m.xdut.xwiring.xrfcore.xmb1.msky130_fd_pr__nfet_01v8[id])
print mb1_vds mb1_vdsat mb1_ua mb1_gmid
let m3r_vds = @m.xdut.xwiring.xrfcore.xm3r.msky130_fd_pr__nfet_01v8[vds]
let m3r_vdsat = @m.xdut.xwiring.xrfcore.xm3r.msky130_fd_pr__nfet_01v8[vdsat]
let m3r_ua = @m.xdut.xwiring.xrfcore.xm3r.msky130_fd_pr__nfet_01v8[id]*1e6
let m3r_gmid = @m.xdut.xwiring.xrfcore.xm3r.msky130_fd_pr__nfet_01v8[gm]/(@m.xdut.xwiring.xrfcore.xm3r.msky130_fd_pr__nfet_01v8[id])
print m3r_vds m3r_vdsat m3r_ua m3r_gmid
let mp1a_vds = abs(@m.xdut.xwiring.xbias.xmp1a.msky130_fd_pr__pfet_01v8[vds])
let mp1a_vdsat = abs(@m.xdut.xwiring.xbias.xmp1a.msky130_fd_pr__pfet_01v8[vdsat])
let mp1a_ua = abs(@m.xdut.xwiring.xbias.xmp1a.msky130_fd_pr__pfet_01v8[id])*1e6
let mp1a_gmid = @m.xdut.xwiring.xbias.xmp1a.msky130_fd_pr__pfet_01v8[gm]/abs(@m.xdut.xwiring.xbias.xmp1a.msky130_fd_pr__pfet_01v8[id])
print mp1a_vds mp1a_vdsat mp1a_ua mp1a_gmid
let mp4_vds = abs(@m.xdut.xwiring.xbias.xmp4.msky130_fd_pr__pfet_01v8[vds])
let mp4_vdsat = abs(@m.xdut.xwiring.xbias.xmp4.msky130_fd_pr__pfet_01v8[vdsat])
let mp4_ua = abs(@m.xdut.xwiring.xbias.xmp4.msky130_fd_pr__pfet_01v8[id])*1e6
let mp4_gmid = @m.xdut.xwiring.xbias.xmp4.msky130_fd_pr__pfet_01v8[gm]/abs(@m.xdut.xwiring.xbias.xmp4.msky130_fd_pr__pfet_01v8[id])
print mp4_vds mp4_vdsat mp4_ua mp4_gmid
let mc2_vds = @m.xdut.xwiring.xbias.xmc2.msky130_fd_pr__nfet_01v8[vds]
let mc2_vdsat = @m.xdut.xwiring.xbias.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
let mc2_ua = @m.xdut.xwiring.xbias.xmc2.msky130_fd_pr__nfet_01v8[id]*1e6
let mc2_gmid = @m.xdut.xwiring.xbias.xmc2.msky130_fd_pr__nfet_01v8[gm]/(@m.xdut.xwiring.xbias.xmc2.msky130_fd_pr__nfet_01v8[id])
print mc2_vds mc2_vdsat mc2_ua mc2_gmid
let mn1a_vds = @m.xdut.xwiring.xbias.xmn1a.msky130_fd_pr__nfet_01v8[vds]
let mn1a_vdsat = @m.xdut.xwiring.xbias.xmn1a.msky130_fd_pr__nfet_01v8[vdsat]
let mn1a_ua = @m.xdut.xwiring.xbias.xmn1a.msky130_fd_pr__nfet_01v8[id]*1e6
let mn1a_gmid = @m.xdut.xwiring.xbias.xmn1a.msky130_fd_pr__nfet_01v8[gm]/(@m.xdut.xwiring.xbias.xmn1a.msky130_fd_pr__nfet_01v8[id])
print mn1a_vds mn1a_vdsat mn1a_ua mn1a_gmid
let mp3_vds = abs(@m.xdut.xwiring.xbias.xmp3.msky130_fd_pr__pfet_01v8[vds])
let mp3_vdsat = abs(@m.xdut.xwiring.xbias.xmp3.msky130_fd_pr__pfet_01v8[vdsat])
let mp3_ua = abs(@m.xdut.xwiring.xbias.xmp3.msky130_fd_pr__pfet_01v8[id])*1e6
let mp3_gmid = @m.xdut.xwiring.xbias.xmp3.msky130_fd_pr__pfet_01v8[gm]/abs(@m.xdut.xwiring.xbias.xmp3.msky130_fd_pr__pfet_01v8[id])
print mp3_vds mp3_vdsat mp3_ua mp3_gmid
let msf_vds = @m.xdut.xwiring.xbuffer.xmsf.msky130_fd_pr__nfet_01v8[vds]
let msf_vdsat = @m.xdut.xwiring.xbuffer.xmsf.msky130_fd_pr__nfet_01v8[vdsat]
let msf_ua = @m.xdut.xwiring.xbuffer.xmsf.msky130_fd_pr__nfet_01v8[id]*1e6
let msf_gmid = @m.xdut.xwiring.xbuffer.xmsf.msky130_fd_pr__nfet_01v8[gm]/(@m.xdut.xwiring.xbuffer.xmsf.msky130_fd_pr__nfet_01v8[id])
print msf_vds msf_vdsat msf_ua msf_gmid
let msk_vds = @m.xdut.xwiring.xbuffer.xmsk.msky130_fd_pr__nfet_01v8[vds]
let msk_vdsat = @m.xdut.xwiring.xbuffer.xmsk.msky130_fd_pr__nfet_01v8[vdsat]
let msk_ua = @m.xdut.xwiring.xbuffer.xmsk.msky130_fd_pr__nfet_01v8[id]*1e6
let msk_gmid = @m.xdut.xwiring.xbuffer.xmsk.msky130_fd_pr__nfet_01v8[gm]/(@m.xdut.xwiring.xbuffer.xmsk.msky130_fd_pr__nfet_01v8[id])
print msk_vds msk_vdsat msk_ua msk_gmid
let ms3_vds = @m.xdut.xwiring.xladder.xms3.msky130_fd_pr__nfet_01v8[vds]
let ms3_vdsat = @m.xdut.xwiring.xladder.xms3.msky130_fd_pr__nfet_01v8[vdsat]
let ms3_ua = @m.xdut.xwiring.xladder.xms3.msky130_fd_pr__nfet_01v8[id]*1e6
let ms3_gmid = @m.xdut.xwiring.xladder.xms3.msky130_fd_pr__nfet_01v8[gm]/(@m.xdut.xwiring.xladder.xms3.msky130_fd_pr__nfet_01v8[id])
print ms3_vds ms3_vdsat ms3_ua ms3_gmid
let x_v = v(xdut.xwiring.x)
let vcas_v = v(xdut.xwiring.vcas)
let d_v = v(xdut.xwiring.d)
print x_v vcas_v d_v
let mbn_vds = @m.xdut.xwiring.xbuffer.xmbn.msky130_fd_pr__nfet_01v8[vds]
let mbn_vdsat = @m.xdut.xwiring.xbuffer.xmbn.msky130_fd_pr__nfet_01v8[vdsat]
let mbn_ua = @m.xdut.xwiring.xbuffer.xmbn.msky130_fd_pr__nfet_01v8[id]*1e6
let mbn_gmid = @m.xdut.xwiring.xbuffer.xmbn.msky130_fd_pr__nfet_01v8[gm]/@m.xdut.xwiring.xbuffer.xmbn.msky130_fd_pr__nfet_01v8[id]
print mbn_vds mbn_vdsat mbn_ua mbn_gmid
let mp2_vds = abs(@m.xdut.xwiring.xbias.xmp2.msky130_fd_pr__pfet_01v8[vds])
let mp2_vdsat = abs(@m.xdut.xwiring.xbias.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
let mp2_ua = abs(@m.xdut.xwiring.xbias.xmp2.msky130_fd_pr__pfet_01v8[id])*1e6
let mp2_gmid = @m.xdut.xwiring.xbias.xmp2.msky130_fd_pr__pfet_01v8[gm]/abs(@m.xdut.xwiring.xbias.xmp2.msky130_fd_pr__pfet_01v8[id])
print mp2_vds mp2_vdsat mp2_ua mp2_gmid
* wake switches, off once the window has ended: their leakage
let mwk_na = abs(@m.xdut.xwiring.xnetwork.xmwk.msky130_fd_pr__nfet_01v8[id])*1e9
let mwb_na = abs(@m.xdut.xwiring.xnetwork.xmwb.msky130_fd_pr__nfet_01v8[id])*1e9
let mwbp_na = abs(@m.xdut.xwiring.xnetwork.xmwbp.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
print mwk_na mwb_na mwbp_na
.endc
.end
