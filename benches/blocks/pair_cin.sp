* Kazbandi input device capacitance split
* ------------------------------------------------------------------------------
* pair_cin.sp    Gate capacitance split of one input side
* ------------------------------------------------------------------------------
.param code = 0
Vcode nc 0 {code}
Rcode nc 0 1meg

* supply, reference and bias
Vdd   vdd 0 {vdd}
Iref  vdd iref 50u
Xbias iref vdd vg vcas vbf vdd 0 kazbandi_bias

* gate node, driven through a DC block
* Cex and the wire estimate as in the core, bias through the 21 kohm resistor
Vac   ac 0 dc 0 ac 1
Cdc   ac g 1
XRg   vg g vdd sky130_fd_pr__res_high_po_0p35 l=20
XCx   g  0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
Cwg   g  0 10f
Vsen  g  gi 0

* one side of the pair, M3's drain at AC ground
XM1a  x gi 0 0 sky130_fd_pr__nfet_01v8 w=174 l=0.15 nf=58 ad=25.23 as=26.1 pd=190.82 ps=197.4
XM1b  x gi 0 0 sky130_fd_pr__nfet_01v8 w=174 l=0.15 nf=58 ad=25.23 as=26.1 pd=190.82 ps=197.4
XM3a  d vcas x x sky130_fd_pr__nfet_01v8 w=174 l=0.15 nf=58 ad=25.23 as=26.1 pd=190.82 ps=197.4
XM3b  d vcas x x sky130_fd_pr__nfet_01v8 w=174 l=0.15 nf=58 ad=25.23 as=26.1 pd=190.82 ps=197.4
Vd    vdd d 0

.control
set num_threads=1
op
let id_ma    = i(Vd)*1e3
echo "id_ma = $&id_ma"
ac lin 1 2.45e9 2.45e9

* gate share
* The current into M1's own gates gives C_i = Cgs + (1 + A) Cgd + Cgb, and
* the current into the whole node gives C_node. Their squared ratio is the
* share of the gate resistance that a resistor at the core's input port
* must carry.
let w        = 2*3.14159265*2.45e9
let ci_ff    = imag(i(Vsen))/w*1e15
let cnode_ff = -imag(i(Vac))/w*1e15
let gm_ms    = real(i(Vd))*1e3
let share    = (ci_ff/cnode_ff)^2
echo "ci_ff = $&ci_ff"
echo "cnode_ff = $&cnode_ff"
echo "gm_ms = $&gm_ms"
echo "gate_share = $&share"
.endc
.end
