* ------------------------------------------------------------------------------
* well_estimate.spice    Estimate network of one p-well island in deep n-well
* ------------------------------------------------------------------------------
* The kit's MOSFET models treat the body as an ideal node, so each p-well
* island gets this network from its body node: the spreading resistance of
* the well between the channel and its tap ring, in series with the
* well-to-deep-n-well junction, and the deep n-well's share of its junction
* to the substrate behind the ring's contact resistance. The network is a
* bench estimate and stays out of the drawn core's LVS.
*
* The junctions are linear capacitors at the stated reverse bias vr, from the
* kit's own junction parameters (those of its pw2dn and ps2dn parasitic
* diodes), so they follow the process corner. The kit's diode models
* themselves stalled the transient time step (see the failure notes).
*
* Planned geometry of one island (until the core is drawn), for a device of
* 35 fingers of 10 um at a 0.44 um poly pitch, split in two common-centroid
* halves:
*   island active area      15.4 um x 10 um, with 3 um to the tap ring a side
*   island (two halves)     area 2 x 10.7 x 16 = 342 um2, perimeter 2 x 53.4 = 107 um
*   deep n-well share       area 600 um2, perimeter 100 um
*   p-well sheet            4400 ohm/sq (Magic's sky130A extraction rules)
*   spreading resistance    body current spread evenly under the fingers and
*                           collected by taps on both long sides 8 um away:
*                           4400 x (8 / 10.7) / 2 / 3 per half, halves in
*                           parallel: 270 ohm
*   deep n-well contact     2200 ohm/sq over about 1/20 sq: 110 ohm
* At 1.8 V of reverse bias the island's junction is about 110 fF.
*
* well_noise switches the thermal noise of the estimate's resistors, so the
* noise bench can give the share of the noise figure that the wells take.
.param well_noise = 1

.subckt well_estimate pw vdd vss rspread=270 area=342 perim=107 dnw_area=600 dnw_perim=100 rdnw=110 vr=1.8 vdnw=1.8
.param c_well = {area*sw_pw_dnw_cj*1e-12*pow(1+vr/0.58758, -0.33982)
+              + perim*3.743e-16*sw_func_pw_dnw_cj*pow(1+vr/0.5348, -0.23357)}
.param c_dnw  = {dnw_area*sw_dnw_sub_cj*1e-12*pow(1+vdnw/0.5348, -0.49)
+              + dnw_perim*8.1664e-16*sw_func_dnw_sub_cj*pow(1+vdnw/0.5348, -0.20024)}

* spreading resistance under the devices
Rspread  pw  k    {rspread} noisy={well_noise}

* p-well to deep n-well junction
Cwell    k   d    {c_well}

* deep n-well ring contact and its junction to the substrate
Rdnw     d   vdd  {rdnw} noisy={well_noise}
Cdnw     d   vss  {c_dnw}
.ends well_estimate
