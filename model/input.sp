* Kazbandi model block, input stage
* ------------------------------------------------------------------------------
* input.sp    Input match, transconductance and input-side noise
* ------------------------------------------------------------------------------
.include ../spice/lumped_inductor.spice
.include ../spice/route_estimate.spice
.include ../spice/gate_estimate.spice
.include ../spice/well_estimate.spice
.param iref_a = 50u
.param code_b0 = {code-2*floor(code/2)}
.param code_b1 = {floor(code/2)}

Vdd     vdd  0    {vdd}
Iref    vdd  iref {iref_a}
Rref    vdd  iref 1meg
Xbias   iref vg   vcas vbf vdd 0 kazbandi_bias
Vcode0  c0   0    {vdd*code_b0}
Vcode1  c1   0    {vdd*code_b1}
Rcode0  c0   code0 1k
Rcode1  c1   code1 1k

* differential source, 50 ohm a side
Vsrc    s    0    dc 0 ac 1
Ebal_p  ep   0    s 0  0.5
Ebal_n  en   0    s 0 -0.5
Rsrc_p  ep   inp  50 noisy=0
Rsrc_n  en   inn  50 noisy=0

* input network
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

* drain current sense
* The drains return to the supply through 1 ohm, so the drain current is
* read without the tank, whose own noise the tank term carries.
Rsen_p  vdd  dp   1 noisy=0
Rsen_n  vdd  dn   1 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 31 2.3e9 2.6e9
wrdata input_ac.dat v(ep) v(en) v(inp) v(inn) v(dp) v(dn)
noise v(dp,dn) Vsrc lin 7 2.3e9 2.6e9 1
setplot noise1
wrdata input_noise.dat all
.endc
.end
