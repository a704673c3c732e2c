* ------------------------------------------------------------------------------
* route_estimate.spice    Estimate of one route to an off-core inductor
* ------------------------------------------------------------------------------
* The inductors sit outside the drawn core, so their routes are in no
* extracted netlist. Each route is a metal5 line of planned length and width
* as a pi section, with half its capacitance to the substrate at each end and
* its sheet resistance between. Values are from Magic's sky130A extraction
* rules at the typical corner.
*
*   metal5 sheet resistance   0.029 ohm/sq
*   metal5 area capacitance   6.32 aF/um2 to substrate
*   metal5 edge capacitance   38.85 aF/um to substrate, each side
*   landing via stack         5 fF at the core end
*
* The inductors are planned beside the core, with 200 um to each load and
* gate inductor and 100 um to each source inductor, all 10 um wide.

.subckt route_estimate a b vss length=200 width=10
.param c_route = {length*(width*6.32e-18 + 2*38.85e-18)}
.param r_route = {0.029*length/width}

Ca     a  vss  {c_route/2}
Rroute a  b    {r_route}
Cb     b  vss  {c_route/2 + 5f}
.ends route_estimate
