* ------------------------------------------------------------------------------
* stage.inc    Input stage of the model's block runs, wired as the top level
* ------------------------------------------------------------------------------
.include ../spice/lumped_inductor.spice
.include ../spice/route_estimate.spice
.include ../spice/gate_estimate.spice
.include ../spice/well_estimate.spice
.param iref_a = 50u

* supply and bias
Vdd     vdd  0    {vdd}
Iref    vdd  iref {iref_a}
Xbias   iref vdd  vg   vcas vbf vdd 0 kazbandi_bias

* input network
XLgp    inp  lgp  lumped_inductor l=6.0n
XLgn    inn  lgn  lumped_inductor l=6.0n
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
Xw1     pw1  vdd  0 well_estimate vr={vdd} vdnw={vdd}
Xw2     pw2  vdd  0 well_estimate vr={vdd} vdnw={vdd}
Xw3     pw3  vdd  0 well_estimate vr=0.75  vdnw={vdd}
Xw4     pw4  vdd  0 well_estimate vr=0.75  vdnw={vdd}
