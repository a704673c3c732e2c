* ------------------------------------------------------------------------------
* kazbandi_bias.spice    Replica mirror bias for the pair and buffer
* ------------------------------------------------------------------------------
* vg comes from a replica of one pair half at 1/17.5 width: two fingers
* of M1 under two fingers of M3, cascode gate on vcas, so the replica's drain
* sits at vdd - Vgs3 like M1's. A local loop (replica, pmos sensor, mirror
* back to vg) holds the replica current against a copy of iref; its
* dominant pole is the vg decoupling capacitor. In the block bench a 10 uA
* step into vg settles with about 0.1% overshoot at each sign-off corner.
* Standard pfet_01v8 needs about 1.2 V of Vsg here, which would leave the
* replica cascode no drain voltage, so every pmos is pfet_01v8_lvt.

.subckt kazbandi_bias iref vg vcas vbf vdd vss

* reference nfet mirror
XMN0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74    $ four 5 um units at 12.5 uA; long L for output resistance
XMN1 pg iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58      $ one unit, 12.8 uA into MP0
XMN2 pb iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16      $ two units, 25 uA into MP3

* replica target current
XMP0 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74   $ five 8 um fingers, same density as MPS
XMP2 vg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74   $ 1:1 target into vg, drain near MPM's

* pair half replica
XM1R x vg vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16       $ two 10 um fingers of M1, 1/17.5; two for matching
XM3R y vcas x x sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16         $ two fingers of M3; own p-well in deep n-well, body at source

* replica current sensor and return mirror
XMPS y y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=344 l=1 nf=43 ad=51.04 as=51.04 pd=364.76 ps=364.76   $ 43:5 against MP0 sets 110 uA, 2.0 mA in the pair
XMPM nd y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74    $ returns 5/43 of the replica current
XMND nd nd vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ Vgs near vg, so MNE and MND drains match
XMNE vg nd vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ 1:1 sink from vg, closes the loop

* follower sink bias
XMP3 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74    $ long L, MP1 holds 50 uA over vdd
XMP1 vbf pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9     $ 2:1, 50 uA into the sink unit
XMNB vbf vbf vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=1 ad=0.65 as=0.65 pd=5.08 ps=5.08    $ sink unit, 1/24 of one buffer sink

* decoupling and cascode filter
XCG vg vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45                $ 4.05 pF, 16 Ohm at 2.4 GHz; the loop's dominant pole
XRC vdd vcas vss sky130_fd_pr__res_high_po_0p35 l=19.1         $ 20 kOhm
XCC vcas vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45              $ 4.05 pF, RC 81 ns

* estimated wire load
Cw_vg vg vss 40f
Cw_vcas vcas vss 40f
Cw_vbf vbf vss 40f
Cw_iref iref vss 20f
Cw_pg pg vss 10f
Cw_pb pb vss 10f
Cw_x x vss 5f
Cw_y y vss 10f
Cw_nd nd vss 10f

.ends kazbandi_bias
