* ------------------------------------------------------------------------------
* kazbandi_pair.spice    Body self-biased cascode differential pair
* ------------------------------------------------------------------------------
* Each device sits in its own p-well island in the deep n-well, and each
* island is tied to that device's source through R_SB, so V_SB is zero at DC
* (the body self-biasing of the quadruple-band LNA paper, Section II.A).
* The pair is pseudo-differential: each source reaches ground through its own
* off-core Ls, and there is no tail device.
*
* Junction areas and perimeters follow the finger layout: 0.29 um of
* diffusion between gates, full perimeter of each region as extraction
* writes it. For 35 fingers of 10 um: 18 drain and 18 source regions.

.subckt kazbandi_pair inp inn sp sn dp dn vg vcas pw1 pw2 pw3 pw4 vss

* coupling capacitors
* 3.9 pF is about 6 times the gate capacitance, so it costs little gain; the
* input resonance takes Cc in series with Cgs, Cex and the Miller Cgd
XCcp  inp gp  sky130_fd_pr__cap_mim_m3_1 w=44 l=44
XCcn  inn gn  sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* gate bias
XRgp  vg  gp  vss sky130_fd_pr__res_high_po_0p35 l=20   ; 21 kohm, far above the gate's 50 ohm match
XRgn  vg  gn  vss sky130_fd_pr__res_high_po_0p35 l=20

* input devices
* 2.0 mA a side in moderate inversion keeps gm/Id near 15; the effective fT
* of about 7 GHz (Cgs, Cex and the Miller Cgd) sets Ls near 0.85 nH for the
* 50 ohm real part, with the inductors' own loss
XM1   xp gp sp pw1 sky130_fd_pr__nfet_01v8 w=350 l=0.15 nf=35 ad=52.2 as=52.2 pd=370.44 ps=370.44
XM2   xn gn sn pw2 sky130_fd_pr__nfet_01v8 w=350 l=0.15 nf=35 ad=52.2 as=52.2 pd=370.44 ps=370.44

* gate-source capacitors
* 150 fF beside Cgs lowers the input Q, so the gate swings less for the same
* input: IIP3 gains 1.2 dB and the worst compression 0.2 dB, for 0.3 dB of
* NF at tt
XCxp  gp  sp  sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
XCxn  gn  sn  sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6

* cascodes, same size as the inputs, so M1's Miller gain stays near 2
XM3   dp vcas xp pw3 sky130_fd_pr__nfet_01v8 w=350 l=0.15 nf=35 ad=52.2 as=52.2 pd=370.44 ps=370.44
XM4   dn vcas xn pw4 sky130_fd_pr__nfet_01v8 w=350 l=0.15 nf=35 ad=52.2 as=52.2 pd=370.44 ps=370.44

* body self-bias, R_SB
* 21 kohm is far above the well's own impedance at RF, so the body is
* biased at its source at DC and left alone at RF
XRb1  pw1 sp  vss sky130_fd_pr__res_high_po_0p35 l=20
XRb2  pw2 sn  vss sky130_fd_pr__res_high_po_0p35 l=20
XRb3  pw3 xp  vss sky130_fd_pr__res_high_po_0p35 l=20
XRb4  pw4 xn  vss sky130_fd_pr__res_high_po_0p35 l=20

* estimated wire load
Cwgp  gp  vss 10f
Cwgn  gn  vss 10f
Cwxp  xp  vss 15f
Cwxn  xn  vss 15f
Cwsp  sp  vss 20f
Cwsn  sn  vss 20f
.ends kazbandi_pair
