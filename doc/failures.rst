=====================
Design failure notes
=====================

Each note gives what was tried, the figure it gave, the cause and the fix.
Figures are from signoff sim or signoff run on the schematic unless a note
says otherwise.

1. Kit junction diodes in the well estimate
===========================================

The first well estimate used the kit's pw2dn and ps2dn parasitic diode
models for the junctions. The 200 ns power bench then ran for more than ten
minutes without finishing, its time step below a picosecond after 13 ns.
Removing the p-well junction diode alone restored normal steps (309 points
for 30 ns against tens of thousands), so those diode models stall the
integrator here; which of their parameters does it was not isolated. The
junctions are now linear
capacitors computed from the kit's own junction parameters at the stated
reverse bias, which still follow the process corner.

2. First tank tuning
====================

The first cut of the tank (a fixed MIM of 12 × 12 µm twice and units of
6 × 6 µm) put the peaks of \|S21\| at 2.30 to 2.43 GHz for centres of 2.35 to
2.55 GHz, a span of 125 MHz against 200 MHz. The fixed capacitance was too
large, and an off switch still leaves part of its unit in the tank through
the switch node's own capacitance, so a unit moves the tank less than its
size. The fixed MIM was reduced and the units enlarged, then fitted to the
whole \|S21\| at tt.

3. De-Q resistor too low
========================

A de-Q resistor of 314 Ω differential widened the tank (worst centre below
peak 0.61 dB) but took \|S21\| to 12.0 dB at ss_hot and 10.9 dB at the ss
crossing with res and cap low, too close to the 10 dB limit. The buffer's
gain was also low (failure 4). The resistor is now 394 Ω and the buffer
larger, which gave a worst \|S21\| of 15.6 dB and a worst centre below peak
of 0.31 dB over the sign-off corners (before the change of failure 12).

4. Buffer gain within its first capacitance budget
==================================================

With the input capacitance held to 60 fF a side, the best buffer gain found
was 0.48 at tt and 0.44 at ss_hot, against a target of 0.6. Followers of 10
to 80 µm, sinks of 20 to 120 µm and MIMs of 2 to 16 µm sides were swept. At
1.2 mA an nfet_01v8 gives 9 to 12 mS against 20 mS of load a side, and the
sink's share of the gain costs input capacitance through its coupling MIM.
The budget was raised: followers of 44 µm, sinks of 54 µm and a 10 × 10 µm
MIM give 0.63 at tt for 92 fF a side, and the tank's fixed MIM was reduced
to absorb the difference.

5. Buffer sinks drawn unlike the bias unit
==========================================

Sinks drawn as six fingers of 5 µm against a 1.25 µm bias unit gave 3.05 mA
at tt and 4.99 mA at ff_cold instead of 2.4 mA, because the narrow-width
threshold shift makes a wide finger and a narrow unit unequal. Each sink is
now 24 exact copies of the bias unit. When the buffer was enlarged, the unit
in the bias block was first left at its old size (4/0.5 µm against the
buffer's new 2.25/0.15 µm unit); it was matched before the first whole run.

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
+24.5%). M1's drain sits at VDD − Vgs3 (0.85 to 1.28 V) against the diode's
0.67 to 0.77 V, and the short device depends strongly on its drain voltage.
The replica is now cascoded like the pair, with its gate on vcas, and held by
a loop with one dominant pole: 1.974 to 2.048 mA over the four corners.

8. Standard pfet as the replica sensor
======================================

A pfet_01v8 sensor needed 1.1 to 1.27 V of Vsg, which put the sensor node
below the replica's source (0.81 V at ss_cold), leaving no working point.
Every pmos of the bias is pfet_01v8_lvt (Vsg 0.5 to 0.78 V).

9. Short lvt mirrors in the bias
================================

With L = 0.5 µm lvt mirrors, the target mirror gave 29% more than its
reference at tt (Vsd 1.1 V against 0.51 V), and the pair read 2.20 to
2.33 mA. The loop pmos are now L = 1 µm at equal finger density, so the
drain-voltage errors of the target and return mirrors cancel, and the sink
reference is a separate L = 4 µm branch: ±1% on the vbf current.

10. Replica cascode in triode
=============================

With 4 µm sensor fingers, the replica cascode M3R ran in triode at ss_cold
(Vds 0.045 V against Vdsat 0.086 V). The sensor now has 8 µm fingers at a
lower current density. The margin is still small: ``make headroom`` gives
0.025 V of Vds − Vdsat for M3R at ss_cold, while the pair current there is
1.979 mA.

11. Replica mismatch
====================

A one-finger replica (1.5 µm² of gate) gave a pair-current sigma of 6.2% over
10 fixed-seed samples at tt. Two fingers give 4.5%; this is still the largest
error of the bias.

12. IIP3 below its stretch limit
================================

The stretch row asks for an IIP3 of at least −10 dBm at tt. The first whole
run gave −9.51 dBm; after the buffer and tank changes of failures 3 and 4 it
gave −10.68 dBm, and the gain change at −22 dBm reached 0.70 dB at ss_cold.
Three attempts were made at tt:

- Lower tank gain, with the de-Q resistor at 1.0, 1.5 and 2.2 µm length:
  −10.89, −10.81 and −10.68 dBm. Less gain did not help, so the input stage,
  not the buffer, sets the intercept.
- More pair current, 2.4 mA a side: −10.09 dBm, at 14.18 mW against the
  15 mW limit. Rejected for its power.
- A 150 fF MIM from gate to source of each input device (Cex), which lowers
  the input Q and so the gate swing: −9.16 dBm before retuning. After
  retuning Lg (7 nH), Ls (0.85 nH) and the tank, the signoff run gave
  −9.45 dBm and a worst gain change of 0.47 dB, for 0.3 dB more NF at tt
  and 0.5 dB more at ss_hot. This is the design now; after the change of
  failure 14 the signoff run gives −9.48 dBm and 0.52 dB.

13. Fault patch made against the wrong base
===========================================

The first patch of the replica fault was written as a diff against the last
commit while the bias file had uncommitted changes, so it carried a stale
hunk; patch refused it and the faults check failed with an error. The patch
is now made from the working file, and signoff run shows the fault failing
power_mw at 18.8 mW.

14. Array switches sized for the first units
============================================

The switches were sized for units of about 80 fF (20 and 40 µm, 38 and
19 Ω). When the units grew to 116 fF in the tank fit, the branch Q fell to
about 30 by calculation, the least that the plan allows. The switches are
now 30 and 60 µm, and the passives bench of ``make blocks`` gives 25 and
13 Ω, a branch Q of 44 for each bit.
