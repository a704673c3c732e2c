* ------------------------------------------------------------------------------
* bias_alone.inc    Bias block with the DC load of the pair and sinks
* ------------------------------------------------------------------------------
* The including bench supplies vdd_b, enable_b and iref_b. Each pair side is
* its gate network and its two halves with the drains at vdd_b, and each
* follower sink its gate resistor, coupling MIM and 24 units.

Xbias_b  iref_b enable_b vg_b vcas_b vbf_b vdd_b 0 kazbandi_bias

* pair gate networks
XRGp_b   vg_b gp_b vdd_b sky130_fd_pr__res_high_po_0p35 l=20
XRGn_b   vg_b gn_b vdd_b sky130_fd_pr__res_high_po_0p35 l=20
XCCp1_b  gp_b 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCp2_b  gp_b 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCn1_b  gn_b 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCn2_b  gn_b 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCXp_b   gp_b 0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
XCXn_b   gn_b 0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6

* pair halves
XM1a_b   xp_b gp_b 0 0 sky130_fd_pr__nfet_01v8 w=174 l=0.15 nf=58 ad=28.71 as=29.58 pd=193.14 ps=199.72
XM1b_b   xp_b gp_b 0 0 sky130_fd_pr__nfet_01v8 w=174 l=0.15 nf=58 ad=28.71 as=29.58 pd=193.14 ps=199.72
XM3a_b   vdd_b vcas_b xp_b xp_b sky130_fd_pr__nfet_01v8 w=174 l=0.15 nf=58 ad=28.71 as=29.58 pd=193.14 ps=199.72
XM3b_b   vdd_b vcas_b xp_b xp_b sky130_fd_pr__nfet_01v8 w=174 l=0.15 nf=58 ad=28.71 as=29.58 pd=193.14 ps=199.72
XM2a_b   xn_b gn_b 0 0 sky130_fd_pr__nfet_01v8 w=174 l=0.15 nf=58 ad=28.71 as=29.58 pd=193.14 ps=199.72
XM2b_b   xn_b gn_b 0 0 sky130_fd_pr__nfet_01v8 w=174 l=0.15 nf=58 ad=28.71 as=29.58 pd=193.14 ps=199.72
XM4a_b   vdd_b vcas_b xn_b xn_b sky130_fd_pr__nfet_01v8 w=174 l=0.15 nf=58 ad=28.71 as=29.58 pd=193.14 ps=199.72
XM4b_b   vdd_b vcas_b xn_b xn_b sky130_fd_pr__nfet_01v8 w=174 l=0.15 nf=58 ad=28.71 as=29.58 pd=193.14 ps=199.72

* follower sinks
XRSp_b   vbf_b gsp_b 0 sky130_fd_pr__res_high_po_0p35 l=40
XRSn_b   vbf_b gsn_b 0 sky130_fd_pr__res_high_po_0p35 l=40
XCSp_b   gsp_b 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSn_b   gsn_b 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMSp_b   vdd_b gsp_b 0 0 sky130_fd_pr__nfet_01v8 w=54 l=0.15 nf=24 ad=7.83 as=8.4825 pd=60.96 ps=66.04
XMSn_b   vdd_b gsn_b 0 0 sky130_fd_pr__nfet_01v8 w=54 l=0.15 nf=24 ad=7.83 as=8.4825 pd=60.96 ps=66.04
