* ------------------------------------------------------------------------------
* kazbandi_cap_array.spice    2-bit switched MIM array of the load tank
* ------------------------------------------------------------------------------
* Each bit's nfet switch joins its two switch nodes at the tank's differential
* virtual ground, so the switch sees little swing and no DC. Top plates face
* the tank and bottom plates the switch. Each switch sits in a p-well island
* of its own strapped to vss, and the resistors lie over n-well inside the
* deep n-well ring, so their body terminal is vdd.

.subckt kazbandi_cap_array dp dn code0 code1 vdd vss

* bit 0, one unit a side
XC0p  dp  x0  sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45
XC0n  dn  y0  sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45
XS0   x0 code0 y0 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32   $ 25 ohm, branch Q near 44
XR0x  x0  vss vdd sky130_fd_pr__res_high_po_0p35 l=20
XR0y  y0  vss vdd sky130_fd_pr__res_high_po_0p35 l=20

* bit 1, two units a side
XC1pa dp  x1  sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45
XC1pb dp  x1  sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45
XC1na dn  y1  sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45
XC1nb dn  y1  sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45
XS1   x1 code1 y1 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06   $ 13 ohm, same branch Q as bit 0
XR1x  x1  vss vdd sky130_fd_pr__res_high_po_0p35 l=20
XR1y  y1  vss vdd sky130_fd_pr__res_high_po_0p35 l=20

.ends kazbandi_cap_array
