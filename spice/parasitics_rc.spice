* ------------------------------------------------------------------------------
* parasitics_rc.spice    Gate estimate switch, resistance-extracted core
* ------------------------------------------------------------------------------
* Magic's resistance extraction gives each finger of M1 and M2 a lumped
* 702.75 ohm from its poly contact to the finger's centre: the contact
* (152 ohm), the poly from the contact to the finger and half the finger's
* poly (R_sq W_f / (2 L), 482 ohm).
* That is more than the distributed R_sq W_f / (3 L) = 321 ohm of the
* estimate, so the estimate keeps nothing here and its port resistor is a
* 1 mohm short. The straps, vias and mcon are in the extraction too.
.param gate_in_extraction = 1
