* ------------------------------------------------------------------------------
* parasitics_c.spice    Gate estimate switch, capacitance-only core
* ------------------------------------------------------------------------------
* A capacitance-only extraction gives the gates no resistance, so the whole
* gate estimate of gate_estimate.spice is placed at the core's input ports.
.param gate_in_extraction = 0
