* Kazbandi model block, load tank
* ------------------------------------------------------------------------------
* tank.sp    Differential tank impedance for each band code
* ------------------------------------------------------------------------------
.include ../spice/lumped_inductor.spice
.include ../spice/route_estimate.spice
.include ../spice/gate_estimate.spice
.include ../spice/well_estimate.spice
.param iref_a    = 50u
.param tank_code = 0
.param tank_b0   = {tank_code-2*floor(tank_code/2)}
.param tank_b1   = {floor(tank_code/2)}

Vdd     vdd  0    {vdd}
Iref    vdd  iref {iref_a}
Rref    vdd  iref 1meg
Xbias   iref vg   vcas vbf vdd 0 kazbandi_bias
Vcode0  c0   0    {vdd*tank_b0}
Vcode1  c1   0    {vdd*tank_b1}
Rcode0  c0   code0 1k
Rcode1  c1   code1 1k

* quiet input side
Rsrc_p  inp  0    50
Rsrc_n  inn  0    50
XLgp    inp  lgp  lumped_inductor l=6.6n
XLgn    inn  lgn  lumped_inductor l=6.6n
XRTgp   lgp  rgp  0 route_estimate length=200
XRTgn   lgn  rgn  0 route_estimate length=200
XRGp    rgp  gip  gate_estimate
XRGn    rgn  gin  gate_estimate
XLsp    lsp  0    lumped_inductor l=0.85n
XLsn    lsn  0    lumped_inductor l=0.85n
XRTsp   lsp  sp   0 route_estimate length=100
XRTsn   lsn  sn   0 route_estimate length=100

* core and wells
Xcore   gip gin sp sn dp dn vg vcas code0 code1 pw1 pw2 pw3 pw4 vdd 0 kazbandi_core
Xw1     pw1  vdd  0 well_estimate vr={vdd} vdnw={vdd} area=452.68 perim=148.72 c_extracted=61f
Xw2     pw2  vdd  0 well_estimate vr={vdd} vdnw={vdd} c_extracted=43f
Xw3     pw3  vdd  0 well_estimate vr=0.75  vdnw={vdd}
Xw4     pw4  vdd  0 well_estimate vr=0.75  vdnw={vdd} c_extracted=40f

* load inductors, routes and buffer
XLdp    vdd  ldp  lumped_inductor l=2.7n
XLdn    vdd  ldn  lumped_inductor l=2.7n
XRTdp   ldp  dp   0 route_estimate length=200
XRTdn   ldn  dn   0 route_estimate length=200
Xbuf    dp   dn   outp outn vbf vdd 0 kazbandi_buffer
Cmix_p  outp 0    250f
Cmix_n  outn 0    250f
Rload   outp outn 100

* test current, 1 A from dn into dp
Iinj    dn   dp   dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach c 0 1 2 3
  alterparam tank_code = $c
  reset
  ac lin 31 2.3e9 2.6e9
  wrdata tank_code_$c v(dp) v(dn)
  destroy all
end
.endc
.end
