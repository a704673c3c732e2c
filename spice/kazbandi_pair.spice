* ------------------------------------------------------------------------------
* kazbandi_pair.spice    Body self-biased cascode differential pair
* ------------------------------------------------------------------------------
* Each device sits in its own p-well island in the deep n-well, tied to the
* device's source through R_SB, so V_SB is zero at DC. This is the body
* self-biasing of "A 2.35/2.4/2.45/2.55 GHz Low-Noise Amplifier Design Using
* Body Self-Biasing Technique for ISM and LTE Band Application", Section II.A.
* The pair is pseudo-differential, with no tail device, and each source
* reaches ground through its own off-core Ls.
*
* Every device is drawn as two halves of 58 fingers of 3 um, the input pair
* in common centroid. A finger contacted at one end gives about 483 ohm of
* gate, so 116 of them and the straps give about 4.9 ohm a side, as worked
* out in gate_estimate.spice. Junctions follow the finger layout, with
* 0.33 um of diffusion between gates, 29 drain and 30 source stripes a half
* and the full perimeter of each stripe. Every res_high_po is drawn over
* n-well inside the deep n-well ring, so its body terminal is vdd.

.subckt kazbandi_pair inp inn sp sn dp dn vg vcas pw1 pw2 pw3 pw4 vdd vss

* coupling capacitors
* Two 30 um units a side, 3.6 pF, about 6 times the gate capacitance. Top
* plates face the gate, so the bottom plate's substrate load sits before Lg
* ends, not on the gate.
XCcp1 gp  inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcp2 gp  inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcn1 gn  inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcn2 gn  inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* gate bias
XRgp  vg  gp  vdd sky130_fd_pr__res_high_po_0p35 l=20    $ 21 kohm, far above the gate's 50 ohm match
XRgn  vg  gn  vdd sky130_fd_pr__res_high_po_0p35 l=20

* input devices, halves a and b in ABBA order
XM1a  xp gp sp pw1 sky130_fd_pr__nfet_01v8 w=174 l=0.15 nf=58 ad=28.71 as=29.58 pd=193.14 ps=199.72
XM1b  xp gp sp pw1 sky130_fd_pr__nfet_01v8 w=174 l=0.15 nf=58 ad=28.71 as=29.58 pd=193.14 ps=199.72
XM2a  xn gn sn pw2 sky130_fd_pr__nfet_01v8 w=174 l=0.15 nf=58 ad=28.71 as=29.58 pd=193.14 ps=199.72
XM2b  xn gn sn pw2 sky130_fd_pr__nfet_01v8 w=174 l=0.15 nf=58 ad=28.71 as=29.58 pd=193.14 ps=199.72

* gate-source capacitors
* 150 fF beside Cgs lowers the input Q, so the gate swings less for the same
* input. IIP3 gains 1.2 dB and the worst compression 0.2 dB, for 0.3 dB of
* NF at tt.
XCxp  gp  sp  sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
XCxn  gn  sn  sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6

* cascodes, same size as the inputs, so M1's Miller gain stays near 2
XM3a  dp vcas xp pw3 sky130_fd_pr__nfet_01v8 w=174 l=0.15 nf=58 ad=28.71 as=29.58 pd=193.14 ps=199.72
XM3b  dp vcas xp pw3 sky130_fd_pr__nfet_01v8 w=174 l=0.15 nf=58 ad=28.71 as=29.58 pd=193.14 ps=199.72
XM4a  dn vcas xn pw4 sky130_fd_pr__nfet_01v8 w=174 l=0.15 nf=58 ad=28.71 as=29.58 pd=193.14 ps=199.72
XM4b  dn vcas xn pw4 sky130_fd_pr__nfet_01v8 w=174 l=0.15 nf=58 ad=28.71 as=29.58 pd=193.14 ps=199.72

* body self-bias, R_SB
* 21 kohm is far above the well's own impedance at RF, so the body is
* biased at its source at DC and left alone at RF.
XRb1  pw1 sp  vdd sky130_fd_pr__res_high_po_0p35 l=20
XRb2  pw2 sn  vdd sky130_fd_pr__res_high_po_0p35 l=20
XRb3  pw3 xp  vdd sky130_fd_pr__res_high_po_0p35 l=20
XRb4  pw4 xn  vdd sky130_fd_pr__res_high_po_0p35 l=20

.ends kazbandi_pair
