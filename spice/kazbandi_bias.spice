* ------------------------------------------------------------------------------
* kazbandi_bias.spice    Replica mirror bias for the pair and buffer
* ------------------------------------------------------------------------------
* The replica is one pair half at 1/9.67 width, cascoded on vcas, so its
* middle node sits at vdd - Vgs3 like M1's drain. MPR feeds 20.8 reference
* units into y, and what the replica does not take flows through MPC into vg
* against the two units of MNE. The loop settles with 18.8 units in the
* replica, and the vg decoupling capacitors set its dominant pole.
*
* The replica has twelve fingers, not six, and the sink reference six units,
* not one, because their thresholds against the pair's and the sinks' set
* most of the supply current's spread under mismatch (sigma 4.2% with six
* fingers and one unit, about 2.4% now). The sinks give up 12.5% of their
* current to pay for both.
*
* MPC holds the replica drain y one XRS drop below vdd. A diode sensor at
* vdd - Vsg instead left M3R in triode at 1.62 V and -20 C.
*
* Standard pfet_01v8 needs about 1.2 V of Vsg here, so every bias pmos is
* pfet_01v8_lvt. The enable inverter and the sleep pull-ups, whose gates
* swing the whole supply, are standard pfet_01v8.

.subckt kazbandi_bias iref en vg vcas vbf vdd vss

* reference nfet mirror
XMN0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74    $ four 5 um units at 12.5 uA, long L for output resistance
XMN1 pg iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16      $ two units into MP0, so pg slews on MPR's gate at 25 uA
XMN3 pc iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58      $ one unit through MPK and XRS
XMN2 pb iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16      $ two units, 25 uA into MP3
XMNE vg iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16      $ two units out of vg, so MPC stays on through a 10 uA upset

* replica supply
XMP0 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48   $ ten 4 um fingers; L = 2 um keeps the ratio with 0.4 V across MPR and pg's slew short
XMPR y pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=416 l=2 nf=104 ad=60.32 as=61.48 pd=446.16 ps=454.74  $ 104:10 against MP0, 260 uA into y, 2.35 mA in the pair

* replica drain level
XMPK pk pk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16    $ same density as MPC, so its Vsg cancels MPC's
XRS pk pc vss sky130_fd_pr__res_high_po_0p35 l=33.5                                                $ 35 kohm, y sits about 0.45 V below vdd
XCP pc vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                     $ 0.8 pF, holds MPC's gate while y moves

* pair half replica
XM1R x vg vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=12 ad=5.22 as=6.09 pd=39.48 ps=46.06     $ twelve 3 um fingers of M1, 1/9.67
XM3R y vcas x x sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=12 ad=5.22 as=6.09 pd=39.48 ps=46.06       $ twelve fingers of M3, own p-well in deep n-well, body at source

* folding cascode
XMPC vg pc y y sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74       $ 25 uA, own n-well tied to y, short L keeps the pole at y above the loop's crossover

* follower sink bias
XMP3 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74    $ long L, MP1 holds its current over vdd
XMP1 vbf pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=168 l=4 nf=42 ad=24.36 as=25.52 pd=180.18 ps=188.76  $ 10.5:1, 262.5 uA into the six sink units
* Six separate units, never m=6, so that each draws its own mismatch like
* the 24 units of a sink. Each runs at 43.75 uA, and a sink at 1.05 mA.
XMNB  vbf vbf vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=1 ad=0.65 as=0.65 pd=5.08 ps=5.08   $ sink unit, 1/24 of one buffer sink
XMNB2 vbf vbf vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=1 ad=0.65 as=0.65 pd=5.08 ps=5.08
XMNB3 vbf vbf vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=1 ad=0.65 as=0.65 pd=5.08 ps=5.08
XMNB4 vbf vbf vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=1 ad=0.65 as=0.65 pd=5.08 ps=5.08
XMNB5 vbf vbf vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=1 ad=0.65 as=0.65 pd=5.08 ps=5.08
XMNB6 vbf vbf vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=1 ad=0.65 as=0.65 pd=5.08 ps=5.08

* enable inverter
XIN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* sleep switches
XSR iref enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ mirror gates to vss, sinks a driven reference
XSG vg   enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ pair and replica off
XSB vbf  enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ follower sinks off
XSP pg   en  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ MPR off, replica loop open
XSQ pb   en  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ MP1 off

* decoupling and cascode filter
* Two units, because the twelve-finger replica doubles the loop gain and
* one unit left a vg kick overshooting by 29%.
XCG  vg vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45               $ 8.1 pF with XCG2, 8 ohm at 2.4 GHz, the loop's dominant pole
XCG2 vg vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XRC vdd vcas vss sky130_fd_pr__res_high_po_0p35 l=19.1         $ 20 kohm
XCC vcas vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45              $ 4.05 pF, RC 81 ns

* estimated wire load
Cw_vg vg vss 60f
Cw_vcas vcas vss 40f
Cw_vbf vbf vss 50f
Cw_iref iref vss 20f
Cw_pg pg vss 10f
Cw_pk pk vss 5f
Cw_pc pc vss 10f
Cw_pb pb vss 10f
Cw_x x vss 10f
Cw_y y vss 20f
Cw_enb enb vss 5f

.ends kazbandi_bias
