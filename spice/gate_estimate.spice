* ------------------------------------------------------------------------------
* gate_estimate.spice    Poly gate resistance of the input devices
* ------------------------------------------------------------------------------
* The kit's nfet_01v8 model has rgatemod = 0 and the extraction is
* capacitance only, so neither gives the gate any resistance. This resistor
* stands in for it at the core's input port, outside the core and its LVS.
*
* Each finger of M1 (and M2) is contacted at one end, so its own poly gives
* R_sq W_f / (3 L), with its contact stack in series. The values below are
* from Magic's sky130A extraction rules and the drawn finger.
*
*   poly sheet                48.2 ohm/sq
*   finger                    3 um by 0.15 um, 116 fingers a device
*   poly over the finger      48.2 x 3 / (3 x 0.15)       = 321.3 ohm
*   poly contact              152 ohm
*   local interconnect        none, the mcon sits on the contact
*   mcon to the metal1 strap  9.3 ohm
*   one finger                                              482.6 ohm
*   fingers in parallel       482.6 / 116                 = 4.16 ohm
*   metal1 strap              0.125 ohm/sq, 0.4 um by 27.6 um, fed at one
*                             end and carrying the 29 fingers on its side
*                             of a half, 8.6 / 3          = 2.9 ohm
*   four straps in parallel   2.9 / 4                     = 0.72 ohm
*   device                                                  4.88 ohm
*
* A resistor at the port carries the current of every capacitor on the gate
* node, not just the device's, so it is scaled by (C_i / C_node)^2 with
* C_i = Cgs + (1 + gm1/gm3) Cgd of the device and C_node all the
* capacitance on the gate node. The pair_cin bench gives 0.52 to 0.60 over
* the five sign-off corners, the largest at ff_cold, with 10 fF of gate
* wiring. The extracted gate node carries about 67 fF of wiring and
* fringe besides Cc, which would lower the share to about 0.47, so the
* value below overstates the gate resistance a little.
*
* The resistance-extracted core already holds the contacts, the straps and
* more than the poly under the fingers, so there the configuration sets
* gate_in_extraction and the port resistor becomes a short.
.param rg_device = {(48.2*3/(3*0.15) + 152 + 9.3)/116 + 0.125*27.6/0.4/3/4}
.param rg_share  = 0.61
.param rg_port   = {gate_in_extraction ? 1m : rg_device*rg_share}

.subckt gate_estimate a b
Rgate  a  b  {rg_port}
.ends gate_estimate
