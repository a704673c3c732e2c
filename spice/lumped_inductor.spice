* ------------------------------------------------------------------------------
* lumped_inductor.spice    Off-core inductor, Q of 15 at 2.4 GHz
* ------------------------------------------------------------------------------
* The loss is split evenly between a series and a shunt resistor, so Q peaks
* at the 2.4 GHz fit point and stays flat across the four bands. Cturn puts
* the self-resonance at 12 GHz, above the 10 GHz end of the stability sweep.
* These elements are a fitted model of an inductor outside the drawn core,
* not kit devices. With series and shunt loss equal, Q = detune*q/2 for a
* branch Q of q each, where detune = 1-(f/fsrf)^2 comes from Cturn.

.subckt lumped_inductor a b l=1n
.param twopi  = 6.283185307
.param fq     = 2.4e9
.param qfit   = 15
.param fsrf   = 12e9
.param c_turn = {1/(twopi*twopi*fsrf*fsrf*l)}
.param detune = {1-fq*fq/(fsrf*fsrf)}
.param r_ser  = {twopi*fq*l*detune/(2*qfit)}
.param r_shu  = {2*qfit*twopi*fq*l/detune}

* winding and its series loss
Ll     a  m  {l}
Rser   m  b  {r_ser}

* turn capacitance and shunt loss
Cturn  a  b  {c_turn}
Rshu   a  b  {r_shu}
.ends lumped_inductor
