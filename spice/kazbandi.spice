* ------------------------------------------------------------------------------
* kazbandi.spice    Kazbandi LNA top level with off-core passives
* ------------------------------------------------------------------------------
.include lumped_inductor.spice
.include well_estimate.spice
.include route_estimate.spice
.include gate_estimate.spice
.include kazbandi_core.spice
.include kazbandi_buffer.spice
.include kazbandi_bias.spice

.subckt kazbandi inp inn outp outn code0 code1 en iref vdd vss

* gate inductors, Lg + Ls resonate the gate loop at 2.45 GHz
XLgp  inp  lgp  lumped_inductor l=6.0n
XLgn  inn  lgn  lumped_inductor l=6.0n

* source inductors, Ls sets the 50 ohm real part
XLsp  lsp  vss  lumped_inductor l=0.85n
XLsn  lsn  vss  lumped_inductor l=0.85n

* load inductors, 2.7 nH keeps the tank's C near 1.3 pF a side
XLdp  vdd  ldp  lumped_inductor l=2.7n
XLdn  vdd  ldn  lumped_inductor l=2.7n

* routes to the inductors
XRTgp lgp  rgp  vss  route_estimate length=200
XRTgn lgn  rgn  vss  route_estimate length=200
XRTsp lsp  sp   vss  route_estimate length=100
XRTsn lsn  sn   vss  route_estimate length=100
XRTdp ldp  dp   vss  route_estimate length=200
XRTdn ldn  dn   vss  route_estimate length=200

* gate resistance of M1 and M2, at the core's input ports
XRGp  rgp  gip  gate_estimate
XRGn  rgn  gin  gate_estimate

* drawn core
Xcore gip gin sp sn dp dn vg vcas code0 code1 pw1 pw2 pw3 pw4 vdd vss kazbandi_core

* well estimate, one network a p-well island
* Input wells sit at ground and cascode wells one Vgs below the supply.
Xw1   pw1  vdd  vss  well_estimate vr={vdd}  vdnw={vdd}
Xw2   pw2  vdd  vss  well_estimate vr={vdd}  vdnw={vdd}
Xw3   pw3  vdd  vss  well_estimate vr=0.75   vdnw={vdd}
Xw4   pw4  vdd  vss  well_estimate vr=0.75   vdnw={vdd}

* output buffer and bias
Xbuf  dp dn outp outn vbf vdd vss kazbandi_buffer
Xbias iref en vg vcas vbf vdd vss kazbandi_bias
.ends kazbandi
