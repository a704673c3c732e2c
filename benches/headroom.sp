* Kazbandi device headroom at rest
* ------------------------------------------------------------------------------
* headroom.sp    Vds - Vdsat of every saturated device
* ------------------------------------------------------------------------------
* The device probes use the schematic's names, so this bench must run on the
* schematic (signoff sim --schematic).
.include ../spice/kazbandi.spice
.param code   = 0
.param iref_a = 50u
.param amp_a  = 0
.param amp_b  = 0
.param f1     = 2.45e9
.param f2     = 2.45e9

Vdd vdd 0 {vdd}
.include common/dut.inc
.include common/source.inc

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(xdut.dp) v(xdut.dn) v(xdut.sp) v(xdut.sn)
+ v(xdut.xcore.xpair.xp) v(xdut.xcore.xpair.xn) v(xdut.vg) v(xdut.vbf)
+ v(xdut.xbias.x) v(xdut.xbias.y) v(xdut.xbias.pc) v(xdut.xbias.pk) v(xdut.xbias.pg) v(xdut.xbias.pb)
+ @m.xdut.xcore.xpair.xm1a.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xpair.xm2a.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xpair.xm3a.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xpair.xm4a.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xbuf.xmfp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbuf.xmfn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xbuf.xmsp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbuf.xmsn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xbias.xm1r.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xm3r.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xbias.xmne.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xbias.xmn2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xmn3.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xbias.xmpr.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xbias.xmpc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xbias.xmpk.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 0.1n 200n
let n = length(time) - 1

* pair
let m1   = v(xdut.xcore.xpair.xp)[n] - v(xdut.sp)[n] - abs(@m.xdut.xcore.xpair.xm1a.msky130_fd_pr__nfet_01v8[vdsat][n])
let m2   = v(xdut.xcore.xpair.xn)[n] - v(xdut.sn)[n] - abs(@m.xdut.xcore.xpair.xm2a.msky130_fd_pr__nfet_01v8[vdsat][n])
let m3   = v(xdut.dp)[n] - v(xdut.xcore.xpair.xp)[n] - abs(@m.xdut.xcore.xpair.xm3a.msky130_fd_pr__nfet_01v8[vdsat][n])
let m4   = v(xdut.dn)[n] - v(xdut.xcore.xpair.xn)[n] - abs(@m.xdut.xcore.xpair.xm4a.msky130_fd_pr__nfet_01v8[vdsat][n])

* buffer
let mfp  = v(vdd)[n] - v(outp)[n] - abs(@m.xdut.xbuf.xmfp.msky130_fd_pr__nfet_01v8[vdsat][n])
let mfn  = v(vdd)[n] - v(outn)[n] - abs(@m.xdut.xbuf.xmfn.msky130_fd_pr__nfet_01v8[vdsat][n])
let msp  = v(outp)[n] - abs(@m.xdut.xbuf.xmsp.msky130_fd_pr__nfet_01v8[vdsat][n])
let msn  = v(outn)[n] - abs(@m.xdut.xbuf.xmsn.msky130_fd_pr__nfet_01v8[vdsat][n])

* bias
let m1r  = v(xdut.xbias.x)[n] - abs(@m.xdut.xbias.xm1r.msky130_fd_pr__nfet_01v8[vdsat][n])
let m3r  = v(xdut.xbias.y)[n] - v(xdut.xbias.x)[n] - abs(@m.xdut.xbias.xm3r.msky130_fd_pr__nfet_01v8[vdsat][n])
let mne  = v(xdut.vg)[n] - abs(@m.xdut.xbias.xmne.msky130_fd_pr__nfet_01v8[vdsat][n])
let mn1  = v(xdut.xbias.pg)[n] - abs(@m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[vdsat][n])
let mn2  = v(xdut.xbias.pb)[n] - abs(@m.xdut.xbias.xmn2.msky130_fd_pr__nfet_01v8[vdsat][n])
let mn3  = v(xdut.xbias.pc)[n] - abs(@m.xdut.xbias.xmn3.msky130_fd_pr__nfet_01v8[vdsat][n])
let mpr  = v(vdd)[n] - v(xdut.xbias.y)[n] - abs(@m.xdut.xbias.xmpr.msky130_fd_pr__pfet_01v8_lvt[vdsat][n])
let mpc  = v(xdut.xbias.y)[n] - v(xdut.vg)[n] - abs(@m.xdut.xbias.xmpc.msky130_fd_pr__pfet_01v8_lvt[vdsat][n])
let mpk  = v(vdd)[n] - v(xdut.xbias.pk)[n] - abs(@m.xdut.xbias.xmpk.msky130_fd_pr__pfet_01v8_lvt[vdsat][n])
let mp1  = v(vdd)[n] - v(xdut.vbf)[n] - abs(@m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat][n])

echo "headroom_m1_v = $&m1"
echo "headroom_m2_v = $&m2"
echo "headroom_m3_v = $&m3"
echo "headroom_m4_v = $&m4"
echo "headroom_follower_p_v = $&mfp"
echo "headroom_follower_n_v = $&mfn"
echo "headroom_sink_p_v = $&msp"
echo "headroom_sink_n_v = $&msn"
echo "headroom_bias_m1r_v = $&m1r"
echo "headroom_bias_m3r_v = $&m3r"
echo "headroom_bias_mne_v = $&mne"
echo "headroom_bias_mn1_v = $&mn1"
echo "headroom_bias_mn2_v = $&mn2"
echo "headroom_bias_mn3_v = $&mn3"
echo "headroom_bias_mpr_v = $&mpr"
echo "headroom_bias_mpc_v = $&mpc"
echo "headroom_bias_mpk_v = $&mpk"
echo "headroom_bias_mp1_v = $&mp1"
.endc
.end
