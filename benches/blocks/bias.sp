* Kazbandi bias block bench
* ------------------------------------------------------------------------------
* bias.sp    Mirror bias block with one pair half
* ------------------------------------------------------------------------------

.param code=0
.options reltol=1e-4

* band code, unused by this block
Vcode nc 0 {code}
Rcode nc 0 1meg

* supply ramp and reference
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Vib vdd vddb 0
Iref vdd iref 50u

* device under test
Xbias iref vdd vg vcas vbf vddb 0 kazbandi_bias

* pair half copy, two halves of 58 fingers each
XRG  vg g1 vdd sky130_fd_pr__res_high_po_0p35 l=20
XM1a x1 g1 0 0 sky130_fd_pr__nfet_01v8 w=174 l=0.15 nf=58 ad=25.23 as=26.1 pd=190.82 ps=197.4
XM1b x1 g1 0 0 sky130_fd_pr__nfet_01v8 w=174 l=0.15 nf=58 ad=25.23 as=26.1 pd=190.82 ps=197.4
XM3a d1 vcas x1 x1 sky130_fd_pr__nfet_01v8 w=174 l=0.15 nf=58 ad=25.23 as=26.1 pd=190.82 ps=197.4
XM3b d1 vcas x1 x1 sky130_fd_pr__nfet_01v8 w=174 l=0.15 nf=58 ad=25.23 as=26.1 pd=190.82 ps=197.4
Vpair vdd d1 0

* one 24-unit follower sink
Vsink vdd dsk 0.75
XMS dsk vbf 0 0 sky130_fd_pr__nfet_01v8 w=54 l=0.15 nf=24 ad=7.83 as=8.4825 pd=60.96 ps=66.04

* loop kick
* A loop short of phase margin overshoots this 10 uA step into vg.
Ikick 0 vg pwl(0 0 5u 0 5.001u 10u)

.control
set num_threads=1
save i(vpair) i(vsink) i(vib) v(vg) v(vcas) v(x1) v(vddb)
+ v(xbias.x) v(xbias.y) v(xbias.pc) v(xbias.pk)
+ @m.xbias.xm3r.msky130_fd_pr__nfet_01v8[vdsat] @m.xbias.xmn3.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xbias.xmpr.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xbias.xmpk.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xbias.xmpc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 1n 6u 0 5n

* idle values
meas tran ip avg i(vpair) from=4.8u to=5u
meas tran isk avg i(vsink) from=4.8u to=5u
meas tran vgf avg v(vg) from=4.8u to=5u
meas tran vcf avg v(vcas) from=4.8u to=5u
meas tran vxf avg v(x1) from=4.8u to=5u
meas tran ib avg i(vib) from=4.8u to=5u

* headroom, |Vds| - |Vdsat|
let hm3r = v(xbias.y) - v(xbias.x) - abs(@m.xbias.xm3r.msky130_fd_pr__nfet_01v8[vdsat])
let hmpr = v(vddb) - v(xbias.y) - abs(@m.xbias.xmpr.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hmpc = v(xbias.y) - v(vg) - abs(@m.xbias.xmpc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hmpk = v(vddb) - v(xbias.pk) - abs(@m.xbias.xmpk.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hmn3 = v(xbias.pc) - abs(@m.xbias.xmn3.msky130_fd_pr__nfet_01v8[vdsat])
meas tran hm3rf avg hm3r from=4.8u to=5u
meas tran hmprf avg hmpr from=4.8u to=5u
meas tran hmpcf avg hmpc from=4.8u to=5u
meas tran hmpkf avg hmpk from=4.8u to=5u
meas tran hmn3f avg hmn3 from=4.8u to=5u

* settling after the ramp
let err = abs(i(vpair)/ip - 1)
meas tran tlast when err=0.01 cross=last to=5u

* kick response
meas tran vkmax max v(vg) from=5u to=6u
meas tran vkfin avg v(vg) from=5.8u to=6u

let i_pair_ma = ip*1000
let i_sink_ma = isk*1000
let vg_v = vgf
let vcas_v = vcf
let vds1_v = vxf
let ibias_ma = ib*1000
let settle_ns = (tlast - 1u)*1e9
let kick_mv = (vkfin - vgf)*1000
let kick_overshoot_pct = 100*(vkmax - vkfin)/(vkfin - vgf)
let m3r_headroom_mv = hm3rf*1000
let mpr_headroom_mv = hmprf*1000
let mpc_headroom_mv = hmpcf*1000
let mpk_headroom_mv = hmpkf*1000
let mn3_headroom_mv = hmn3f*1000
print i_pair_ma i_sink_ma vg_v vcas_v vds1_v ibias_ma settle_ns kick_mv kick_overshoot_pct
print m3r_headroom_mv mpr_headroom_mv mpc_headroom_mv mpk_headroom_mv mn3_headroom_mv
.endc
.end
