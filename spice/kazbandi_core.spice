* ------------------------------------------------------------------------------
* kazbandi_core.spice    Drawn LNA core with pair, tank capacitors and de-Q
* ------------------------------------------------------------------------------
.include kazbandi_pair.spice
.include kazbandi_cap_array.spice

.subckt kazbandi_core inp inn sp sn dp dn vg vcas code0 code1 pw1 pw2 pw3 pw4 vdd vss
Xpair  inp inn sp sn dp dn vg vcas pw1 pw2 pw3 pw4 vdd vss kazbandi_pair
Xarray dp dn code0 code1 vg vdd vss kazbandi_cap_array

* fixed tank capacitance
* The two MIMs are turned opposite ways, so each tank node carries one
* bottom plate.
XCtp  dp  dn  sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCtn  dn  dp  sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5

* de-Q resistor
* 485 ohm differential at tt (passives bench). It was lengthened from 2.2 um
* for gain at ss_hot_rc_low once the core was extracted.
XRq   dp  dn  vdd sky130_fd_pr__res_high_po_2p85 l=3.0
.ends kazbandi_core
