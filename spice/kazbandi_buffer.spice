* ------------------------------------------------------------------------------
* kazbandi_buffer.spice    Differential source-follower output buffer
* ------------------------------------------------------------------------------

.subckt kazbandi_buffer dp dn outp outn vbf vdd vss

* source followers
* Each sits in its own p-well in deep n-well with the well tied to its
* source, so there is no body effect and the source sits one Vth0 below vdd.
* The tie is direct, because through a resistor the well junction would hold
* the body near AC ground at 2.45 GHz and bring the body effect back.
XMFp vdd dp outp outp sky130_fd_pr__nfet_01v8 w=44 l=0.15 nf=4
+ ad=6.38 as=9.57 pd=45.16 ps=67.74    $ gain near 0.6 for about 90 fF of input a side
XMFn vdd dn outn outn sky130_fd_pr__nfet_01v8 w=44 l=0.15 nf=4
+ ad=6.38 as=9.57 pd=45.16 ps=67.74    $ matches XMFp

* cross-driven sinks
* vbf is the gate of a diode-connected nfet_01v8 unit of w=2.25 l=0.15 at
* 50 uA in the bias block. Each sink is 24 exact copies of that unit, because
* a wider finger shifts its threshold and the ratio.
XMSp outp gp vss vss sky130_fd_pr__nfet_01v8 w=54 l=0.15 nf=24
+ ad=7.83 as=8.4825 pd=60.96 ps=66.04  $ 24 bias units, 1.2 mA nominal, 1.3 mA at tt in the block bench
XMSn outn gn vss vss sky130_fd_pr__nfet_01v8 w=54 l=0.15 nf=24
+ ad=7.83 as=8.4825 pd=60.96 ps=66.04  $ matches XMSp

* sink gate coupling
* The top plate faces the tank node, so the bottom plate's substrate
* capacitance stays on the sink gate, off the tank.
XCp dn gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 206 fF, carries most of dn to the sink gate
XCn dp gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ matches XCp

* sink gate bias
XRp gp vbf vss sky130_fd_pr__res_high_po_0p35 l=40  $ 41 kohm, far above the gate node impedance at 2.45 GHz
XRn gn vbf vss sky130_fd_pr__res_high_po_0p35 l=40  $ matches XRp

* estimated wire load
Cwop outp vss 10f
Cwon outn vss 10f
Cwdp dp vss 4f
Cwdn dn vss 4f
Cwgp gp vss 6f    $ wire plus MIM bottom plate
Cwgn gn vss 6f

* estimated well junction load
* p-well to deep n-well of each follower, about 9 x 6 um, at 0.7 V reverse bias
Cjwp outp vdd 25f
Cjwn outn vdd 25f

.ends kazbandi_buffer
