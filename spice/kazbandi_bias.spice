* ------------------------------------------------------------------------------
* kazbandi_bias.spice    Replica mirror bias for the pair and buffer
* ------------------------------------------------------------------------------
* The replica is one pair half at 1/19.3 width, cascoded on vcas, so its
* middle node sits at vdd - Vgs3 like M1's drain. MPR feeds 11.2 reference
* units into y, and what the replica does not take flows through MPC into vg
* against the two units of MNE. The loop settles with 9.2 units in the
* replica, and the vg decoupling capacitor sets its dominant pole.
*
* MPC holds the replica drain y one XRS drop below vdd. A diode sensor at
* vdd - Vsg instead left M3R in triode at 1.62 V and -20 C.
*
* Standard pfet_01v8 needs about 1.2 V of Vsg here, so every pmos is
* pfet_01v8_lvt.

.subckt kazbandi_bias iref vg vcas vbf vdd vss

* reference nfet mirror
XMN0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74    $ four 5 um units at 12.5 uA, long L for output resistance
XMN1 pg iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58      $ one unit into MP0
XMN3 pc iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58      $ one unit through MPK and XRS
XMN2 pb iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16      $ two units, 25 uA into MP3
XMNE vg iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16      $ two units out of vg, so MPC stays on through a 10 uA upset

* replica supply
XMP0 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74    $ five 8 um fingers, L = 4 um so MPR keeps the ratio with 0.4 V across it
XMPR y pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=448 l=4 nf=56 ad=64.96 as=67.56 pd=464.24 ps=482.81  $ 56:5 against MP0, 140 uA into y, 2.3 mA in the pair

* replica drain level
XMPK pk pk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16    $ same density as MPC, so its Vsg cancels MPC's
XRS pk pc vss sky130_fd_pr__res_high_po_0p35 l=33.5                                                $ 35 kohm, y sits about 0.45 V below vdd
XCP pc vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                     $ 0.8 pF, holds MPC's gate while y moves

* pair half replica
XM1R x vg vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32      $ six 3 um fingers of M1, 1/19.3
XM3R y vcas x x sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32        $ six fingers of M3, own p-well in deep n-well, body at source

* folding cascode
XMPC vg pc y y sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74       $ 25 uA, own n-well tied to y, short L keeps the pole at y above the loop's crossover

* follower sink bias
XMP3 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74    $ long L, MP1 holds 50 uA over vdd
XMP1 vbf pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9     $ 2:1, 50 uA into the sink unit
XMNB vbf vbf vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=1 ad=0.65 as=0.65 pd=5.08 ps=5.08    $ sink unit, 1/24 of one buffer sink

* decoupling and cascode filter
XCG vg vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45                $ 4.05 pF, 16 ohm at 2.4 GHz, the loop's dominant pole
XRC vdd vcas vss sky130_fd_pr__res_high_po_0p35 l=19.1         $ 20 kohm
XCC vcas vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45              $ 4.05 pF, RC 81 ns

* estimated wire load
Cw_vg vg vss 40f
Cw_vcas vcas vss 40f
Cw_vbf vbf vss 40f
Cw_iref iref vss 20f
Cw_pg pg vss 10f
Cw_pk pk vss 5f
Cw_pc pc vss 10f
Cw_pb pb vss 10f
Cw_x x vss 5f
Cw_y y vss 10f

.ends kazbandi_bias
