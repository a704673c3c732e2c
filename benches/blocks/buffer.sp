* Kazbandi output buffer block bench
* ------------------------------------------------------------------------------
* buffer.sp    Differential output buffer block
* ------------------------------------------------------------------------------
* Under signoff the models, corner and cell come from the configuration. A
* plain ngspice run needs a corner header (models, .temp, .param vdd) ahead
* of this deck, and ngbehavior=hsa, on which the kit's units rely.

.param code=0
.param amp=0
.param fin=2.45g

* supplies
* The buffer has its own source so that its current is read alone.
Vdd vdd 0 {vdd}
Vbuf vddb 0 {vdd}

* unused code pin
Vcode nc 0 {code}
Rcode nc 0 1meg

* sink bias reference, one unit at the bias block's 43.75 uA a unit
Iref vdd vbf 43.75u
Rref vdd vbf 1meg
XMB vbf vbf 0 0 sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=1
+ ad=0.6525 as=0.6525 pd=5.08 ps=5.08    $ one sink unit

* tank stand-in, 140 ohm a side from vdd
Vsp sp 0 dc {vdd} ac 0.5 sin({vdd} {amp} {fin} 0 0 0)
Vsn sn 0 dc {vdd} ac 0.5 180 sin({vdd} {amp} {fin} 0 0 180)
Rsp sp dp 140
Rsn sn dn 140

* device under test
Xdut dp dn outp outn vbf vddb 0 kazbandi_buffer

* mixer input load, 250 fF a side and 100 ohm differential
CLp outp 0 250f
CLn outn 0 250f
RL outp outn 100

.control
set num_threads=1

* gain and input capacitance
* av_db and cin_ff at 2.45 GHz, the _min and _max over 2.35 to 2.55 GHz
ac lin 3 2.35g 2.55g
let h = (v(outp)-v(outn))/(v(dp)-v(dn))
let avv = db(h)
let av_db = avv[1]
let av_min_db = vecmin(avv)
let yin = (v(sp)-v(dp))/140/v(dp)
let cinv = imag(yin)/(2*pi*frequency)*1e15
let cin_ff = cinv[1]
let cin_max_ff = vecmax(cinv)
let rdiv = mag(v(dp))/0.5
let rdv = rdiv[1]
echo "av_db = $&av_db"
echo "av_min_db = $&av_min_db"
echo "cin_ff = $&cin_ff"
echo "cin_max_ff = $&cin_max_ff"
let asm = 0.015/rdv
let alg = 0.15/rdv
set amp0 = $&asm
set amp1 = $&alg
destroy all

* idle current and headroom
* Read from the end of a quiescent transient, not from an operating point.
alterparam amp=0
reset
save i(vbuf) v(outp) v(outn) v(vddb)
save @m.xdut.xmfp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xmfn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmsp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xmsn.msky130_fd_pr__nfet_01v8[vdsat]
tran 20p 40n 38n
let n = length(time) - 1
let ib = -i(vbuf)
let idd_ma = mean(ib)*1e3
let hfp = v(vddb)[n] - v(outp)[n] - @m.xdut.xmfp.msky130_fd_pr__nfet_01v8[vdsat][n]
let hfn = v(vddb)[n] - v(outn)[n] - @m.xdut.xmfn.msky130_fd_pr__nfet_01v8[vdsat][n]
let hsp = v(outp)[n] - @m.xdut.xmsp.msky130_fd_pr__nfet_01v8[vdsat][n]
let hsn = v(outn)[n] - @m.xdut.xmsn.msky130_fd_pr__nfet_01v8[vdsat][n]
let hv = vector(4)
let hv[0] = hfp
let hv[1] = hfn
let hv[2] = hsp
let hv[3] = hsn
let headroom_v = vecmin(hv)
let vout_v = v(outp)[n]
echo "idd_ma = $&idd_ma"
echo "headroom_v = $&headroom_v"
echo "headroom_follower_v = $&hfp"
echo "headroom_sink_v = $&hsp"
echo "vout_dc_v = $&vout_v"
destroy all

* compression
* Five cycles settle and five are measured. The source is scaled so that the
* tank node reaches 15 mV and 150 mV peak a side.
foreach lvl 0 1
  if $lvl = 0
    alterparam amp = $amp0
  else
    alterparam amp = $amp1
  end
  reset
  save v(outp) v(outn) v(dp) v(dn) v(vddb)
  save @m.xdut.xmfp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
  tran 3.1888p 4.0816n 2.0408n 3.1888p
  linearize
  let c = cos(2*pi*2.45e9*time)
  let s = sin(2*pi*2.45e9*time)
  let vo = v(outp)-v(outn)
  let vi = v(dp)-v(dn)
  * half the differential amplitude, which is the peak a side
  let oa = sqrt(mean(vo*c)^2 + mean(vo*s)^2)
  let ia = sqrt(mean(vi*c)^2 + mean(vi*s)^2)
  let g = oa/ia
  let hf = vecmin(v(vddb) - v(outp) - @m.xdut.xmfp.msky130_fd_pr__nfet_01v8[vdsat])
  let hs = vecmin(v(outp) - @m.xdut.xmsp.msky130_fd_pr__nfet_01v8[vdsat])
  let hm = hf
  if hs < hf
    let hm = hs
  end
  set g$lvl = $&g
  set vin$lvl = $&ia
  set hsw$lvl = $&hm
  destroy all
end
let gs_db = db($g0)
let gl_db = db($g1)
* magnitude of the gain change from 15 mV to 150 mV peak a side
let comp_db = abs(gl_db - gs_db)
let vin_large_mv = $vin1*1e3
let headroom_swing_v = $hsw1
echo "gain15_db = $&gs_db"
echo "gain150_db = $&gl_db"
echo "comp_db = $&comp_db"
echo "vin_large_mv = $&vin_large_mv"
* least Vds - Vdsat of XMFp and XMSp over the measured 150 mV cycles
echo "headroom_swing_v = $&headroom_swing_v"
.endc
.end
