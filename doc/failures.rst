====================
Design failure notes
====================

Each note gives what was tried, the figure it gave, the cause and the fix.
Figures are from signoff sim or signoff run, on the schematic in notes 1 to
17 and with the extracted core from note 18 on, unless a note says otherwise.

1. Kit junction diodes in the well estimate
===========================================

The first well estimate used the kit's pw2dn and ps2dn parasitic diode
models for the junctions. The 200 ns power bench then ran for more than ten
minutes without finishing, with its time step below a picosecond after
13 ns. Removing the p-well junction diode alone restored normal steps (309
points for 30 ns against tens of thousands), so those diode models stall the
integrator here. Which of their parameters causes it was not isolated. The
junctions are now linear capacitors computed from the kit's own junction
parameters at the stated reverse bias, and they still follow the process
corner.

2. First tank tuning
====================

The first cut of the tank (a fixed MIM of 12 × 12 µm twice and units of
6 × 6 µm) put the peaks of \|S21\| at 2.30 to 2.43 GHz for centres of 2.35
to 2.55 GHz, a span of 125 MHz against 200 MHz. The fixed capacitance was
too large, and an off switch still leaves part of its unit in the tank
through the switch node's own capacitance, so a unit moves the tank less
than its size. The fixed MIM was reduced and the units enlarged, then fitted
to the whole \|S21\| at tt.

3. De-Q resistor too low
========================

A de-Q resistor of 314 Ω differential widened the tank (worst centre below
peak 0.61 dB) but took \|S21\| to 12.0 dB at ss_hot and 10.9 dB at the ss
crossing with res and cap low, too close to the specification's 10 dB. The
buffer's gain was also low (note 4). The resistor is now 394 Ω and the
buffer larger, which gave a worst \|S21\| of 15.6 dB and a worst centre
below peak of 0.31 dB over the sign-off corners (before the change of
note 12).

4. Buffer gain within its first capacitance budget
==================================================

With the input capacitance held to 60 fF a side, the best buffer gain found
was 0.48 at tt and 0.44 at ss_hot, against a target of 0.6. Followers of 10
to 80 µm, sinks of 20 to 120 µm and MIMs of 2 to 16 µm sides were swept. At
1.2 mA an nfet_01v8 gives 9 to 12 mS against 20 mS of load a side, and the
sink's share of the gain costs input capacitance through its coupling MIM.
The budget was raised. Followers of 44 µm, sinks of 54 µm and a
10 × 10 µm MIM give 0.63 at tt for 92 fF a side, and the tank's fixed MIM
was reduced to absorb the difference.

5. Buffer sinks drawn unlike the bias unit
==========================================

Sinks drawn as six fingers of 5 µm against a 1.25 µm bias unit gave
3.05 mA at tt and 4.99 mA at ff_cold instead of 2.4 mA, because the
narrow-width threshold shift makes a wide finger and a narrow unit unequal.
Each sink is now 24 exact copies of the bias unit. When the buffer was
enlarged, the unit in the bias block was first left at its old size
(4/0.5 µm against the buffer's new 2.25/0.15 µm unit), and it was matched
before the first whole run.

6. Plain ngspice runs without the kit's compatibility mode
==========================================================

Early buffer sweeps in plain ngspice, without ``ngbehavior=hsa``, read the
gain 0.5 dB higher than signoff sim of the same netlist. The kit's scale
handling relies on that mode. Every plain run now sets it in a .spiceinit,
and the sweep was repeated.

7. Plain diode replica in the bias
==================================

A diode-connected replica of one M1 finger, trimmed to 2.0 mA at tt, gave
1.71 mA at ss_cold, 1.73 mA at ss_hot and 2.49 mA at ff_cold (−14.5% and
+24.5%). M1's drain sits at VDD − Vgs3 (0.85 to 1.28 V) against the
diode's 0.67 to 0.77 V, and the short device depends strongly on its drain
voltage. The replica is now cascoded like the pair, with its gate on vcas,
and held by a loop with one dominant pole, which gives 1.974 to 2.048 mA
over the four corners.

8. Standard pfet as the replica sensor
======================================

A pfet_01v8 sensor needed 1.1 to 1.27 V of Vsg, which put the sensor node
below the replica's source (0.81 V at ss_cold) and left no working point.
Every pmos of the bias is pfet_01v8_lvt (Vsg 0.5 to 0.78 V).

9. Short lvt mirrors in the bias
================================

With L = 0.5 µm lvt mirrors, the target mirror gave 29% more than its
reference at tt (Vsd 1.1 V against 0.51 V), and the pair read 2.20 to
2.33 mA. The loop pmos are now L = 1 µm at equal finger density, so the
drain-voltage errors of the target and return mirrors cancel. The sink
reference is a separate L = 4 µm branch, which holds the vbf current within
±1%.

10. Replica cascode in triode
=============================

With 4 µm sensor fingers, the replica cascode M3R ran in triode at ss_cold
(Vds 0.045 V against Vdsat 0.086 V). The sensor now has 8 µm fingers at a
lower current density. The margin is still small. ``make headroom`` gives
0.025 V of Vds − Vdsat for M3R at ss_cold, while the pair current there is
1.979 mA.

11. Replica mismatch
====================

A one-finger replica (1.5 µm² of gate) gave a pair-current sigma of 6.2%
over 10 fixed-seed samples at tt. Two fingers give 4.5%, which is still the
largest error of the bias.

12. IIP3 below its stretch limit
================================

The stretch row asks for an IIP3 of at least −10 dBm at tt. The first whole
run gave −9.51 dBm. After the buffer and tank changes of notes 3 and 4 it
gave −10.68 dBm, and the gain change at −22 dBm reached 0.70 dB at ss_cold.
Three attempts were made at tt:

- Lower tank gain, with the de-Q resistor at 1.0, 1.5 and 2.2 µm length,
  gave −10.89, −10.81 and −10.68 dBm. Less gain did not help, so the input
  stage, not the buffer, sets the intercept.
- More pair current, 2.4 mA a side, gave −10.09 dBm at 14.18 mW against
  the specification's 15 mW. It was rejected for its power.
- A 150 fF MIM from gate to source of each input device (Cex), which lowers
  the input Q and so the gate swing, gave −9.16 dBm before retuning. After
  retuning Lg (7 nH), Ls (0.85 nH) and the tank, the signoff run gave
  −9.45 dBm and a worst gain change of 0.47 dB, for 0.3 dB more NF at tt
  and 0.5 dB more at ss_hot.

The third is the design now. After the change of note 14 the signoff run
gives −9.48 dBm and 0.52 dB.

13. Fault patch made against the wrong base
===========================================

The first patch of the replica fault was written as a diff against the last
commit while the bias file had uncommitted changes, so it carried a stale
hunk. ``patch`` refused it, and the faults check failed with an error. The
patch is now made from the working file, and signoff run shows the fault
failing power_mw at 18.8 mW.

14. Array switches sized for the first units
============================================

The switches were sized for units of about 80 fF (20 and 40 µm, 38 and
19 Ω). When the units grew to 116 fF in the tank fit, the branch Q fell to
about 30 by calculation, the least that the plan allows. The switches are
now 30 and 60 µm, and the passives bench of ``make blocks`` gives 25 and
13 Ω, a branch Q of 44 for each bit.

15. Narrow fingers under the old replica
========================================

The input devices went from 35 fingers of 10 µm to 116 fingers of 3 µm to
bring the gate resistance near 5 Ω a side. With the replica still of two
10 µm fingers, the pair current fell and \|S21\| at tt fell from 14.1 to
12.6 dB, with NF up from 2.5 to 3.0 dB (signoff sim of the sp and noise
benches at tt). A narrow finger has another threshold, so a replica of
other finger width no longer copies the pair. The replica now keeps M1's
3 µm finger (six fingers), which restored 14.5 dB and 2.4 dB.

16. Routes to the inductors on metal4
=====================================

The first route estimate planned 300 µm of 5 µm metal4 to each load and
gate inductor and 150 µm to each source inductor. It took \|S21\| at tt
from 14.3 to 12.3 dB and NF from 2.4 to 3.2 dB (sp and noise benches),
because 2.8 Ω in series with each 2.7 nH load inductor halves its Q. The
inductors are now planned beside the core, with 200 µm (load and gate) and
100 µm (source) routes of 10 µm metal5. These are 0.58 and 0.29 Ω and cost
about 0.3 dB of \|S21\| and 0.4 dB of NF at tt.

17. Replica cascode headroom
============================

The replica cascode M3R had its drain on a diode-connected pfet sensor, so
its Vds was Vgs(M3R) − Vsg(sensor) at any supply. That left 25 mV of
Vds − Vdsat at ss_cold and put M3R in triode at sf, −20 °C, 1.62 V, where
the replica then raised the pair current. The sensor was replaced by a
fold. MPR sources reference units into the replica drain, MPC holds that
node about 0.44 V below vdd, and the difference flows into vg against two
fixed units. MPR and MP0 use L = 4 µm so that their ratio holds with only
0.4 V across MPR. The bias block bench gives M3R 186 to 300 mV at the five
sign-off corners, and ``make headroom`` gives at least 181 mV at the
crossings and the sf and fs points. This replaces the margin of note 10
and the return mirror of note 9.

18. Tank and input match after extraction
=========================================

The first extracted core moved every tank peak down by about 4.5% (tt,
code 0, from 2.565 to 2.455 GHz). Code 0 then sat 1.49 dB below its peak at
ss_hot, and S11 at ss_hot, code 0 rose to −8.7 dB (signoff sim of the sp
bench). The drawn straps added about 150 fF on each tank node, of which
71 fF was coupling from the cascode's drain bars to its source stripes.
The fixed tank MIM was cut from 10.4 to 9.5 µm a side and Lg from 7 to
6.6 nH. The straps were then redrawn (note 19), and the tank was retuned
again with a 9.9 µm fixed MIM and a de-Q resistor of 3.0 µm length.

19. Strap parasitics of the first drawn core
============================================

In the first drawn core, the source and drain bars of every half ran as
1.3 µm metal2 over the other terminal's stripes, and the gate straps
covered the island's tap ring. The extraction gave 71 fF from dp to xp and
from xp to sp on each side, and 85 fF on each gate node besides Cc. With
it the worst NF was 4.07 dB and the worst \|S21\| 10.9 dB (ss_hot_rc_low,
code 0). The bars are now 0.8 µm at the ends of the fingers, the
generator's metal1 covers each stripe only under its own bar, and the gate
straps are narrower and clear of the ring. The couplings fell to 29 fF and
the gate node's wiring to 68 fF, and gp and gn now differ by under 2 fF.

20. Gain margin at ss_hot_rc_low
================================

With the schematic repairs and the route and gate estimates in place, the
worst \|S21\| was 10.9 dB at ss_hot_rc_low, code 0, before extraction. Two
levers were tried on the sp bench there. A longer de-Q resistor (2.2 to
2.6 µm) gave under 0.1 dB. More pair current, 2.3 mA a side instead of 2.0,
gave 0.95 dB of \|S21\| and 0.34 dB less NF at 13.4 mW at tt, within the
specification's 15 mW, and was kept. After extraction and the strap
changes, a 3.0 µm de-Q resistor gave another 0.9 dB there.

21. Inner node names of the extracted core
==========================================

The start-up bench read the cascode sources as v(xdut.xcore.xpair.xp).
With the extracted core that node is xdut.xcore.xpair_xp, and every
start-up run failed with "no such vector". Inner nodes are renamed by
signoff only under a drawn cell that the deck itself places, and the deck
places the whole amplifier. The bench now reads the extracted names.

22. Tank noise counted twice in the model
=========================================

The first model took its input-side noise from the input stage run, whose
drains return to the supply through 1 Ω, and split it into the input
devices, the gate and inductor losses and the rest. The de-Q resistor and
the array's switches and resistors sit between dp and dn inside the core,
so their noise reached the sense resistors and landed in the rest. The
tank term 4kT/Rp counted them again. At tt, code 0, the model's NF came out
0.25 dB above the transistors' (signoff sim of the model bench, extracted
core), with the rest at 0.21 of F − 1 against 0.11 for the cascodes and
wells alone. The check now puts every transistor and resistor of the core
in a group by its nets, and leaves the core's tank parts to the tank term.
The NF error fell to 0.06 dB, and the S21 error stayed at 0.11 dB.

23. Wiring resistance of the first drawn core
=============================================

The signed-off core was extracted with signoff's ``parasitics = "rc"`` and
run through the sp and noise benches at tt (``signoff sim`` with a
resistance-extracted copy of the core's configuration). \|S21\| fell from
15.02 to 12.33 dB at code 0 and from 15.80 to 12.29 dB at code 3, and NF
rose from 2.80 to 3.59 dB at code 0. Setting the resistors of one group of
nets to a thousandth in a copy of that run's netlist gave back 1.43 dB of
\|S21\| for the tank nets, 0.68 dB for the sources, 0.36 dB for the gates
and 0.26 dB for the cascode sources, and 0.31, 0.25 and 0.15 dB of NF for
the gates, sources and tank. The tank MIMs hung on 0.8 µm metal4 buses
about 130 µm long, the source and gate stubs ran through narrow columns
beside the pair, and the stripes of the pair were contacted at one end.
The RF paths were redrawn as Section 6 of the datasheet describes: vertical
metal4 and metal5 straps over the devices, mirrored for p and n, bars
doubled in metal3 with via arrays, stripes contacted along their width, and
3 µm buses of metal4 under metal5.

24. First redraw shorted every net
==================================

The first redrawn core failed LVS with every port shorted to the
substrate. Extracting copies with metal5, then metal4 and metal3, then
metal2 removed still merged the pair's stripes with vss, so the fault lay
in metal1 or below. Three calls of the via-stack helper at the new
resistor landings passed their corners in the wrong order and drew metal1
to metal3 plates across the pair. The calls were corrected.

25. Anchored contact coverage read as a number
==============================================

The switches' contact coverage, a signed percentage that anchors the
generator's contacts to one end of each stripe, was built inside a Tcl
expression, which turned "+18" into 18. The generator then centred the
contacts, away from the bars, and LVS found the switches' stripes open. The
coverage is now passed as the signed string.

26. Switch stripes contacted at one end
=======================================

After the pair was redrawn, the resistance-extracted core was 0.31 to
0.60 dB below the capacitance-only core in \|S21\| at tt, growing with the
code. The extraction put 10 to 15 Ω (bit 1) and 19 to 32 Ω (bit 0) between
the units' bottom plates and the switch stripes, as much again as the
switches' own on-resistance, because each stripe was contacted over 18% of
its width at one end. Stripes contacted along their whole width, with the
units landing at the bars' outer ends, brought it to 4.4 to 16 Ω and the
difference at code 3 to 0.45 dB.

27. Gate poly in the resistance extraction
==========================================

With the straps and landings redrawn, the gate net still read 7.2 Ω from
Cc to the fingers. Magic's resistance extraction gives each finger a
lumped 702.75 Ω from its poly contact to the finger's centre: the contact
(152 Ω), the poly out to the finger and half the finger's poly. That is more than the
distributed R_sq·W_f/(3·L) of 321 Ω that the gate estimate holds, so where
the resistance-extracted core is simulated the estimate keeps nothing
(spice/parasitics_rc.spice) and the extraction's figure stands. It
overstates the gate by about 1.4 Ω a device.

28. Tank and input retuned on the redrawn core
==============================================

The redrawn core put the \|S21\| peaks 15 to 20 MHz below the band centres
at tt (capacitance-only extraction), from the straps over the cascodes and
the wider buses, and S11 at code 0 rose from −12.45 to −10.36 dB because the
metal4 gate straps over the pair add about 30 fF to each gate node. The
fixed tank MIMs went from 9.9 to 9.5 µm, and Lg from 6.6 to 6.0 nH, which
also lowered the worst NF (ss_hot_rc_low, code 0, resistance-extracted
core) from 4.28 to 4.14 dB.

29. Device voltages under a blocker
===================================

A −10 dBm tone at 2.45 GHz took the off switch's nodes, held at vss, to
−0.61 to −0.80 V, so its channel and junctions conducted (margin −0.32 to
−0.49 V at code 0 over the five corners, schematic core). Three designs
were tried on the blocker bench.

First, inverters from vdd gave each bit's level, vg when off and vss when
on. The code pins, fed through 1 kΩ, swung 0.2 to 0.3 V through the
switch's gate capacitance, and an inverter from vdd has the whole supply
across one device, so the margin was −0.024 V at tt, code 0, and −0.22 V
at ff_cold.

Second, the inverter was powered from vg and each switch gate reached its
pin through 21 kΩ. Code 0 reached a margin of at least 0.40 V at the five
corners, but codes 1 to 3 stayed at −0.001 to −0.122 V: the tank's
common-mode swing reached the on switch's nodes through the MIMs, and the
drain junction to a well held at vss was forward-biased past 0.3 V. A
pfet_01v8_lvt at 0.15 µm also had no model; its least length is 0.35 µm.

Third, each switch's well was tied to vss through 21 kΩ, so that it
follows the switch nodes at RF (the drawn core, capacitance-only
extraction). Codes 1 to 3 then keep at least 0.13 V at tt and 0.28 V at
the slow corners, but at ff_cold they reach −0.037 to −0.048 V. There the
code pin sits at VDD, 1.98 V, across the on switch's gate and source and
across the level pfet's gate and drain, both of whose other terminals are
at vss, so the margin is zero before any signal and the least ripple makes
it negative. With the on switch's nodes at vss and its gate at the code
pin, the row cannot be met at ff_cold for the codes that close a switch;
it stays in signoff/pending with this figure.

30. Supply current spread under mismatch
========================================

Power over the ten fixed-seed mismatch samples at tt reached 14.08 mW,
with a σ of supply current of 3.8%, which was put down to the replica's
threshold against the pair's. A small gate offset applied to each bias and
buffer device in turn (power bench, tt, signed-off core), weighted by each
device's threshold σ from the kit's model, showed the single sink reference
unit (2.25/0.15 µm, 10.3 mV) as the larger share, 241 µA of 312 µA, with
the six-finger replica at 187 µA. The replica was doubled to twelve
fingers and the reference made six separate units, paid for by 12.5% of
the sink current. σ fell to 2.48% and power to at most 13.99 mW, for
0.36 dB of \|S21\| at every corner.

31. Replica loop and start-up after the larger replica
======================================================

The twelve-finger replica doubles the loop gain while the pole at its
drain moves down, and a kick into vg overshot by 28.7% at tt and 31.4% at
ss_hot_rc_low (bias block bench) against 1.7% and 2.9% before. A second
4 pF vg decoupling MIM brought it to 9.5% at tt and 14.2% at ff_cold. MPR's
doubled gate, still slewed from one 12.5 µA unit, took the start-up time at
tt from 0.45 to 0.80 µs; MP0 at ten fingers with two reference units
restored 0.35 µs.

32. Start-up script against a uic transient
===========================================

Once the scripts checked their bench's time span, the start-up script
refused every real run with "startup.dat starts at 1e-11, expected 0",
because ngspice writes no point at t = 0 for a transient with uic. The
script's first time is 1e-11 s by default, with a self-test of it.

33. Wake-up held back by pg's slew
==================================

The first sleep switches kept MP0 at 80/4 µm and MPR at 816/4 µm. The bias
block's wake bench (benches/blocks/wake_bias.sp, before its post script)
woke in 0.84 µs at tt, and its waveforms showed pg still 0.47 V from its
level 80 ns after en rose and 0.17 V after 180 ns, with vg waiting on it.
MPR's 3264 µm² of gate is about 27 pF by its oxide capacitance, slewed by
two 12.5 µA units. MP0 and MPR were halved in length and width
(40/2 and 416/2 µm, the same ratio), which cuts pg's capacitance four
times. The bias block then woke in 0.67 µs at tt and 0.81 to 0.82 µs at
ss_cold and ss_hot, and the whole circuit in 0.72 µs at tt and 0.87 µs at
ss_hot. What remains is the pair's gate filter, 21 kΩ against Cc.

34. Enable node shorted to the test source
==========================================

The first benches named the enable node en. The two-tone source of the
transient benches already drives a node of that name (the negative side's
EMF), so every transient that included both ran with en on the source's
sine, and the power bench read 3.33 mW. The benches' enable node is now
named enable.

35. Reference shunt in sleep
============================

The 1 MΩ beside the bench's reference added about 1.15 µA to it while
running, and in sleep it would have drawn 1.8 µA from vdd through the
pulled-down mirror, above the sleep limit on its own. It was taken out of
every bench, and MPR gained two fingers (104 against 102) to keep the pair
current within about 1% of the signed-off value: the power row at tt went
from 13.40 mW to 13.24 mW.

36. Tone amplitude between coarse steps
=======================================

The first wake script integrated the tone against a sine between the
simulator's own points, about 50 ps apart in the bursts. The input tone,
an ideal source, then read up to 1% apart between the wake run and the
en-high run (0.085 dB), depending on where the steps fell. The script now
fits a cosine, a sine and an offset to the samples of each burst by least
squares, which is exact for a sine whatever the steps, and both runs'
inputs agree within 0.01 dB, which the script checks.

37. Wake bench too slow with a continuous tone
==============================================

With the tone on throughout, the wake run (1.3 µs of tone with the
extracted core) took 7 min at tt, and the ten runs of the row would have
added about 70 processor-minutes to CI. The tone now comes in 6 ns bursts
every 40 ns, between which the simulator takes long steps, and a run takes
about 2 min. At tt the bursts gave 0.72 µs. A continuous-tone run of the
circuit before MPR's last two fingers gave 0.72 µs for the current and
0.64 µs for the tone read every period.

38. Sleep current rung by the trapezoidal rule
==============================================

With the trapezoidal rule the sleep bench's supply current alternated by
about ±4 µA from step to step, from the capacitor currents, around a mean
of tens of nA. The mean over 200 ns still read near the right value, but a
split by block gave a remainder of −0.03 µA. The sleep bench now integrates
with Gear's method, and the current is smooth. The remainder stays
negative (−0.024 µA at tt, Section 5.1 of the datasheet), so it is not a
numerical artefact, and where it flows was not traced.
