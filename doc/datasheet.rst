=====================================================
Kazbandi four-band 2.4 GHz low-noise amplifier
=====================================================

1. Description
==============

Kazbandi is a differential low-noise amplifier for 2.35, 2.40, 2.45 and
2.55 GHz in SKY130 at 1.8 V. Two nfet_01v8 cascode halves with inductive
source degeneration drive an LC load tank, and a 2-bit switched MIM array in
that tank selects the band. The pair is pseudo-differential: each source
reaches ground through its own inductor, and there is no tail device. Each
input and cascode device sits in its own p-well island inside deep n-well,
tied to its own source through a res_high_po resistor R_SB, so that V_SB is
zero at DC without tying the body to the source at RF. This is the body
self-biasing of *A 2.35/2.4/2.45/2.55 GHz Low-Noise Amplifier Design Using
Body Self-Biasing Technique for ISM and LTE Band Application* (Section II.A).
A differential source follower with cross-driven sinks drives the mixer
input, and a replica mirror sets every current from a 50 µA reference.

All figures in this datasheet come from the schematic, with estimated wire
loads and the well estimate networks. The core is not drawn yet, so no figure
is from an extracted netlist. The real-number model is not built yet.

2. Pins
=======

The top level, spice/kazbandi.spice, has the pins below.

============  =========  =====================================================
Pin           Direction  Function
============  =========  =====================================================
inp, inn      in         RF input, 100 Ω differential, through Lg and on-chip Cc
outp, outn    out        buffer output to the mixer input (250 fF a side), 100 Ω differential port
code0, code1  in         static band code, 0 or VDD; code1 is the most significant bit
iref          in         bias reference, 50 µA into the pin
vdd, vss      supply     1.62 to 1.98 V, ground; vdd also ties the deep n-well
============  =========  =====================================================

The drawn core, spice/kazbandi_core.spice, has the pins inp, inn (after Lg),
sp, sn (sources, to Ls), dp, dn (tank), vg, vcas, code0, code1, pw1 to pw4
(the four p-well bodies, for the well estimate network only) and vss.

3. Band codes
=============

A band code selects the capacitance of the load tank. The centres and the
peaks of the whole \|S21\| at the typical corner are given below, from
``make sim`` and ``make plots`` (signoff sim of the sp bench at tt).

====  ==================  ============================
Code  Band centre (GHz)   Units switched in, each side
====  ==================  ============================
0     2.55                none
1     2.45                one (bit 0)
2     2.40                two (bit 1)
3     2.35                three
====  ==================  ============================

.. image:: s21_tt.png

.. image:: s11_tt.png

.. image:: nf_tt.png

4. Performance
==============

The table in README.md gives every row of the specification at each sign-off
corner, from the signoff run that it names. The corners are tt (1.8 V, 27 °C),
ss_cold (1.62 V, −20 °C, res and cap high), ss_hot (1.62 V, 85 °C, res and cap
high) and ff_cold (1.98 V, −20 °C, res and cap low).

The crossings beyond those corners were run by ``make crossings`` on
2026-12-23 (signoff sim of the sp, noise and compression benches). The table
below gives the worst over the four codes.

==================  ==========  ===============  ========  =======  ================
Crossing            S21 (dB)    Below peak (dB)  S11 (dB)  NF (dB)  Gain change (dB)
==================  ==========  ===============  ========  =======  ================
ff, res/cap high    17.43       0.62             −15.8     1.74     0.48
ff, 85 °C, 1.62 V   11.53       0.25             −14.0     3.18     0.33
ss, res/cap low     12.73       0.27             −15.1     2.32     0.49
tt, −20 °C          14.90       0.02             −18.1     2.05     0.51
tt, 85 °C           13.44       0.03             −16.7     3.09     0.41
==================  ==========  ===============  ========  =======  ================

Every crossing meets every binding limit on the schematic.

5. Design
=========

5.1 Supply and power
--------------------

The supply is 1.8 V nominal. At tt the pair takes 2.0 mA a side, the buffer
2.6 mA in all and the bias 0.23 mA plus the 50 µA reference, 12.35 mW from the
power bench (signoff run). The pair current is the planned 2.0 mA a side.
A trial at 2.4 mA a side gave 14.2 mW at tt for 0.6 dB of IIP3, too close to
the 15 mW limit, so the input linearity was taken from Cex instead.

5.2 Input pair and cascodes
---------------------------

The sizes below are those of spice/kazbandi_pair.spice. The capacitances
and gm of the input device are from the pair_cin bench of ``make blocks`` at
tt (M1 alone at Vgs 0.69 V, Vds 1.09 V).

===================  ====================================  =============================================
Device               Size                                  Reason
===================  ====================================  =============================================
M1, M2               nfet_01v8 350/0.15 µm, 35 × 10 µm     2.0 mA at gm/Id near 15: gm 30.6 mS
M3, M4               nfet_01v8 350/0.15 µm, 35 × 10 µm     same size, so M1's Miller gain stays near 2
Cc                   cap_mim_m3_1 44 × 44 µm, 3.9 pF       DC block, about 6 times the gate capacitance
Cex                  cap_mim_m3_1 8.6 × 8.6 µm, 153 fF     lowers the input Q for linearity
Rg                   res_high_po 0.35 × 20 µm, 21 kΩ       gate bias far above the 50 Ω match
R_SB                 res_high_po 0.35 × 20 µm, 21 kΩ       body self-bias, one a device
===================  ====================================  =============================================

The input capacitance of one side splits as Cgs (with Cgb) 260 fF, Cgd
146 fF, which the cascode's Miller gain of about 2 doubles, and Cex 153 fF:
about 700 fF, so the effective fT is near 7 GHz. The real part of the input
impedance is gm·Ls/C_in (the body self-biasing paper, Section II.B), which
with the inductors' own loss sets Ls to 0.85 nH. Lg + Ls resonate C_in in
series with Cc at 2.45 GHz, which sets Lg to 7 nH. Cex was added after the
first cut: without it IIP3 was −10.7 dBm and the gain change 0.70 dB at
ss_cold; with it they are −9.45 dBm and 0.47 dB, for 0.3 dB of NF at tt and
0.5 dB at ss_hot (doc/failures.rst).

5.3 Load tank and capacitor array
---------------------------------

Each side of the tank is 2.7 nH with about 1.3 pF. The fixed part is two
cap_mim_m3_1 of 10.8 × 10.8 µm (240 fF each) between dp and dn, turned
opposite ways so that each tank node carries one bottom plate. A
res_high_po of 2.85 × 2.2 µm (394 Ω) across the tank sets its loaded Q near
3.3, wide enough that each code stays within 0.62 dB of its peak at every
corner and crossing run, while the MIM moves −11% and +12% over the cap
corners.

Each array unit is a cap_mim_m3_1 of 7.45 × 7.45 µm (116 fF) from a tank
node to a switch node. Bit 0 has one unit a side and bit 1 two, and each
bit's nfet_01v8 switch joins its two switch nodes at the tank's virtual
ground. The switch nodes are held at ground through 21 kΩ res_high_po.

======  ==================================  ======  =====================
Bit     Switch                              Ron     Branch Q at 2.45 GHz
======  ==================================  ======  =====================
0       nfet_01v8 20/0.15 µm, 4 fingers     38 Ω    about 40
1       nfet_01v8 40/0.15 µm, 8 fingers     19 Ω    about 40
======  ==================================  ======  =====================

The switch width was chosen for a branch Q of at least 30 against the
off-state capacitance that it adds to the unsized code.

5.4 Inductors
-------------

Lg (7 nH), Ls (0.85 nH) and Lload (2.7 nH) lie outside the core. Each is the
lumped model of spice/lumped_inductor.spice: L with equal series and shunt
loss fitted to a Q of 15 at 2.4 GHz, and a turn capacitance that puts the
self-resonance at 12 GHz.

5.5 Output buffer
-----------------

The buffer of spice/kazbandi_buffer.spice is an nfet_01v8 source follower on
each tank node, 44/0.15 µm in 4 fingers, in its own p-well with the well tied
to its source. Each sink is 24 copies of the bias unit (54/0.15 µm, 2.25 µm
fingers) and its gate is driven from the opposite tank node through a
206 fF MIM, so the sink's gm adds to the follower's. The buffer block bench
(``make blocks``) gives a gain of −4.05 dB at tt (−4.71 dB at ss_hot), an
input capacitance of 92 fF a side and 2.6 mA at tt.

5.6 Bias
--------

spice/kazbandi_bias.spice mirrors iref with long nfets. A replica of one pair
half at 1/17.5 width (two fingers of M1 under two fingers of M3, its cascode
gate on vcas) sits at M1's own drain voltage, and a loop through a pfet_01v8_lvt
sensor holds its current against a copy of iref, with the 4 pF vg decoupling
capacitor as its dominant pole. vcas is VDD through 20 kΩ and 4 pF (81 ns).
The block bench (``make blocks``) gives the pair current below.

=========  =================  ==============  ====================
Corner     Pair current (mA)  vg (V)          Step into vg
=========  =================  ==============  ====================
tt         2.007              0.690           0.09% overshoot
ss_cold    1.979              0.766           0.07% overshoot
ss_hot     1.974              0.700           0.07% overshoot
ff_cold    2.048              0.668           0.11% overshoot
=========  =================  ==============  ====================

5.7 Well estimate
-----------------

The kit's MOSFET models treat the body as an ideal node. Each p-well body
therefore carries the network of spice/well_estimate.spice from the top
level: 270 Ω of spreading resistance in series with the island's junction
to the deep n-well (about 110 fF at 1.8 V), and the deep n-well's junction
to the substrate behind 110 Ω of ring contact. The values come from the
planned island geometry stated in that file and will be replaced by the
drawn one. The noise bench reports the wells' share of the NF (row
well_noise_db), 0.02 to 0.04 dB in the signoff run.

6. Verification
===============

The benches are ngspice decks in benches/, run by signoff at every corner,
and their figures come from the Tcl scripts in scripts/.

===========  ============================================================  =====================
Bench        Analysis                                                      Figures
===========  ============================================================  =====================
sp           four 50 Ω ports, 1.8 to 3.2 GHz                               s21_db, s21_below_peak_db, s11_db
stability    four 50 Ω ports, 0.1 to 10 GHz, differential and common mode  k_min
noise        .noise, noiseless 100 Ω source, F with a 290 K source         nf_db, well_noise_db
compression  two 12 ns transients at 2.45 GHz, −42 and −22 dBm             gain_change_db
power        200 ns transient at rest                                      power_mw
function     12 ns transient at the band centre, −42 dBm                   gain_db
startup      1 µs supply and reference ramp, 5 µs transient                settle_us
iip3         two tones at 2.43 and 2.47 GHz, −30 dBm each                  iip3_dbm
===========  ============================================================  =====================

Headroom (``make headroom``, end of a 200 ns transient) is at least 0.64 V for
M1 to M4, the followers and the sinks at ss_cold and ff_cold. The bias
replica's cascode M3R has the least margin, 0.025 V at ss_cold.
