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
* themselves stalled the transient time step (Design failure notes, note 1).
*
* Drawn geometry, measured on the core that layout/kazbandi_core.tcl draws:
*
*   island of M1 to M4      two halves, 301.00 um2, perimeter 138.44 um,
*                           the row-end dummies in islands of their own
*   half-device island      28.98 um of fingers by 4.4 um between the tap
*                           ring's long sides, 2.2 um from the middle of a
*                           finger to the ring
*   p-well sheet            4400 ohm/sq (Magic's sky130A extraction rules)
*   spreading, a half       body current spread evenly over the island and
*                           taken out at both long sides of the ring,
*                           4400 x 4.4 / (12 x 28.98) = 55.7 ohm
*   spreading, an island    two halves in parallel, 28 ohm
*   deep n-well             11591 um2, perimeter 456.3 um, shared evenly
*                           by the four islands' networks
*   deep n-well contact     2200 ohm/sq, radial from an island (radius
*                           9.8 um) to the ring 35.7 um away,
*                           2200 / (2 pi) x ln(35.7 / 9.8) = 450 ohm
*
* Magic extracts each island's overlap with the deep n-well as a capacitor
* straight to vdd (c_extracted, 39.6, 39.9, 40.8 and 39.8 fF for the islands
* of M1 to M4 in the extracted core), so the junction behind the spreading
* resistance is the kit's junction at its bias less that part. Magic puts
* the deep n-well's own junction to the substrate between vdd and vss,
* which the benches' ideal supply shorts, so only this network's share of
* it acts.
*
* well_noise switches the thermal noise of the estimate's resistors, so the
* noise bench can give the share of the noise figure that the wells take.
.param well_noise = 1

.subckt well_estimate pw vdd vss rspread=28 area=301 perim=138.44 c_extracted=40f dnw_area=2898 dnw_perim=114 rdnw=450 vr=1.8 vdnw=1.8
.param c_well = {area*sw_pw_dnw_cj*1e-12*pow(1+vr/0.58758, -0.33982)
+              + perim*3.743e-16*sw_func_pw_dnw_cj*pow(1+vr/0.5348, -0.23357)
+              - c_extracted}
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
