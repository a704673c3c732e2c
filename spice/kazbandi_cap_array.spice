* ------------------------------------------------------------------------------
* kazbandi_cap_array.spice    2-bit switched MIM array of the load tank
* ------------------------------------------------------------------------------
* Each bit's nfet switch joins its two switch nodes at the tank's differential
* virtual ground, so the switch sees little swing and no DC. Top plates face
* the tank and bottom plates the switch. Each switch sits in a p-well island
* of its own, tied to vss through 21 kohm so that the well follows the
* switch nodes at RF and no junction conducts under a blocker. The resistors
* lie over n-well inside the deep n-well ring, so their body terminal is
* vdd, and the level inverters' nfets stand on the substrate outside it.
*
* An off switch's nodes are held at vg, so that they swing about mid-rail
* under a blocker and neither the channel nor a junction conducts. Held at
* vss, they clamped a diode drop below ground from about -10 dBm. An on
* switch's nodes are held at vss for its on-resistance. Each bit's level
* comes from an inverter powered from vg, so it draws nothing once vg is
* pulled to vss in sleep, and no device of it has the full supply across
* it while the bit is low.
*
* The switch gate reaches its code pin through 21 kohm, so the gate follows
* the switch nodes at RF and the pin stays quiet. Fed directly, the pin
* swung 0.2 to 0.3 V at -10 dBm through the switch's gate capacitance.

.subckt kazbandi_cap_array dp dn code0 code1 vg vdd vss

* bit 0, one unit a side
XC0p  dp    x0    sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45
XC0n  dn    y0    sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45
XS0   x0    g0    y0    w0  sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32   $ 25 ohm, branch Q near 44
XR0g  code0 g0    vdd sky130_fd_pr__res_high_po_0p35 l=20                                          $ 21 kohm, far above the gate's reactance at 2.45 GHz
XR0w  w0    vss   vdd sky130_fd_pr__res_high_po_0p35 l=20                                          $ well follows the nodes at RF
XR0x  x0    bias0 vdd sky130_fd_pr__res_high_po_0p35 l=20
XR0y  y0    bias0 vdd sky130_fd_pr__res_high_po_0p35 l=20

* bit 0 level, vg when off and vss when on
XU0   bias0 code0 vg    vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ lvt at its least length, so vg alone turns it on
XD0   bias0 code0 vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, no DC load, on the substrate

* bit 1, two units a side
XC1pa dp    x1    sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45
XC1pb dp    x1    sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45
XC1na dn    y1    sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45
XC1nb dn    y1    sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45
XS1   x1    g1    y1    w1  sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ 13 ohm, same branch Q as bit 0
XR1g  code1 g1    vdd sky130_fd_pr__res_high_po_0p35 l=20
XR1w  w1    vss   vdd sky130_fd_pr__res_high_po_0p35 l=20
XR1x  x1    bias1 vdd sky130_fd_pr__res_high_po_0p35 l=20
XR1y  y1    bias1 vdd sky130_fd_pr__res_high_po_0p35 l=20

* bit 1 level
XU1   bias1 code1 vg    vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1   bias1 code1 vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends kazbandi_cap_array
