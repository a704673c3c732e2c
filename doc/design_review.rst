===================
Design review table
===================

1. Reviews and runs
===================

The plan was reviewed twice before the first cut, by reading it against the
specification (findings R1 to R8, C1 and C2). The first whole circuit was
then reviewed by reading and measuring it (findings D1 to D13). The
signed-off design was reviewed by reading the drawn core, its extraction
and its waveforms and by measuring outside the sign-off set (findings E1 to
E10), and the plan of the sleep, wake-up and gain-step modes was reviewed
once (findings F1 to F5). The core redrawn with its wiring resistance was
reviewed by measuring beyond the sign-off set (findings G1 to G5), and the
plan of its repairs once more (findings H1 to H4). G1 to G5 and H1 to H4
are not repaired in this revision, and the table says so for each. The
pin table was read against a run with the output port grounded (finding
I1).

A run is ``signoff run`` of signoff/kazbandi.toml and
signoff/kazbandi_core.toml at the five sign-off corners with the extracted
core, as the Results section (Section 2) of the README names them, unless a
row names a make target. Make targets ran on commit f171324 unless the row
says otherwise. For E1 to E10 and F1 to F5 the run is that of the README's
results table, with signoff/kazbandi_core.toml extracting the core with its
wiring resistance.

2. Findings
===========

The table below gives each finding with its severity, its fix in this
design, and the test or run that covers it with what that run showed.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 22 43

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - R1
     - A cascode gate one Vgs below VDD leaves M1 in triode at ss_cold, 1.62 V.
     - high
     - vcas is VDD through a res_high_po and MIM low-pass, so M1's Vds is VDD − Vgs3.
     - ``make headroom`` gives Vds − Vdsat of at least 0.60 V for M1 to M4 and 0.63 V for the followers and sinks, at the five sign-off corners, the five crossings, and sf and fs at −20 °C, 1.62 V. It runs on the schematic core, which a capacitance-only extraction leaves at the same operating point.
   * - R2
     - The input resonance left out the series Cc (S11 −6.4 dB at ff_cold, code 3).
     - high
     - Lg + Ls resonate Cc in series with Cgs, Cex and the Miller Cgd.
     - The sp bench over all codes gives a worst S11 of −10.39 dB (ss_hot, code 0), and −16.45 dB or lower at ff_cold.
   * - R3
     - An instance temp=16.85 gives a 317 K source, and dtemp={16.85-temper} no noise.
     - medium
     - Noiseless source and output resistors, with F = 1 + S_in/(4k·290 K·100 Ω).
     - The self-tests noise-reference-ignores-temp and noise-lone-resistor (8.0e-19 V²/Hz at −20, 27 and 85 °C) and the RLC known-answer tests of noise.tcl all pass in ``make test``.
   * - R4
     - The gate swing at −22 dBm is 50 to 57 mV, and the pair alone compresses 0.4 to 0.63 dB.
     - high
     - The pair and buffer are budgeted together, and Cex lowers the input Q (failure note 12).
     - The compression bench gives a worst gain change of 0.24 dB (ss_cold), and ``make crossings`` gives 0.39 dB at ff with res and cap high.
   * - R5
     - Swapping the code bits moves the model error by only 0.6 dB.
     - medium
     - The model fault inverts both code pins at the top level.
     - The fault code_pins_inverted of signoff/kazbandi.toml reruns model_error_db at every corner with the patch tests/faults/code_pins_inverted.patch. The run gives 1.97 to 3.73 dB at codes 0 and 3, so the row fails at every corner, and 0.67 to 1.43 dB at codes 1 and 2. Without the fault the row's worst is 0.13 dB (ss_hot).
   * - R6
     - A tail device makes the common mode unstable near 3 to 3.5 GHz.
     - high
     - There is no tail. Each source has its own Ls, and the replica sets the current through vg.
     - In the stability bench the least K of the differential and the 25 Ω common-mode two-ports from 0.1 to 10 GHz is 19.9 (ff_cold, code 0), and the least µ is 1.59. In ``make cmkick`` a 50 mV common-mode step decays to 5e-4 of its early swing at ff_cold and 7e-4 at tt.
   * - R7
     - Code 0 sits 1.0 to 1.2 dB below its peak at the slow corners.
     - high
     - Each code is fitted to the whole \|S21\| with the extracted core, and the units are sized with area and edge capacitance.
     - The sp bench gives a worst centre of 0.53 dB below peak (ss_hot, code 3), and ``make crossings`` gives 0.47 dB at ff with res and cap high.
   * - R8
     - The gain chain left out M1's Miller capacitance (S21 near 8.6 dB at ss_hot).
     - high
     - fT,eff is taken with Cgs + (1 + gm1/gm3)·Cgd, and the datasheet gives the split.
     - The pair_cin bench of ``make blocks`` gives C_i of 485 fF for one side and gm of 32 mS at tt. At ss_hot the sp and noise benches give \|S21\| of at least 14.01 dB and NF of at most 3.81 dB.
   * - C1
     - No planned run holds the binding rows to the extracted core, and only kind models judges them, on schematics.
     - high
     - signoff/kazbandi_core.toml of kind analog holds the drawn core to DRC, LVS and the noise figure at five corners, and kazbandi.toml runs every row with the core extracted.
     - ``signoff run`` of signoff/kazbandi_core.toml gives SIGNOFF PASS, with zero DRC errors, an LVS match of 35 devices and 16 ports, nf_db of at most 3.86 dB and the layout fault caught. ``signoff run`` of signoff/kazbandi.toml meets every row with the extracted core, model_error_db included, and gives SIGNOFF PASS.
   * - C2
     - One body node for both devices of a pair makes the well's noise common mode, so the bench cannot see it.
     - medium
     - Each device has its own p-well island, R_SB and body port, each with its own estimate network, and the noise bench reports the wells' share.
     - On the first whole circuit, a noise run on a copy with shared wells read well_noise_db below 1e-6 dB. With separate islands, row well_noise_db (at most 0.2 dB) holds 0.005 to 0.013 dB at every corner with the drawn islands' 28 Ω of spreading resistance.
   * - D1
     - The worst NF is at ss, 1.62 V, 85 °C with res and cap low, outside the four corners.
     - high
     - ss_hot_rc_low is the fifth corner of both locked limits files.
     - Both signoff runs cover it. The worst NF (3.86 dB) and the worst \|S21\| (11.75 dB) are both at ss_hot_rc_low, code 0.
   * - D2
     - The gate resistance of 35 fingers of 10 µm (about 31 Ω) takes ss_hot_rc_low, code 0 to NF 4.94 dB and \|S21\| 9.85 dB.
     - high
     - Fingers of 3 µm (116 a device, and six of the same width in the replica) give 4.88 Ω a device with contacts and straps. spice/gate_estimate.spice puts it at the core's input ports in every bench.
     - With the estimate in place, both signoff runs give NF of at most 3.86 dB and \|S21\| of at least 11.75 dB (failure notes 15 and 19).
   * - D3
     - No route to the off-core inductors is in any netlist, and 100 fF more a side takes code 3 to 1.08 dB below its peak at ss_cold.
     - high
     - spice/route_estimate.spice plans 200 µm of 10 µm metal5 to each load and gate inductor and 100 µm to each source inductor. The tank was retuned on the extracted core.
     - The sp bench gives a worst centre of 0.53 dB below peak. A first plan on metal4 cost 2 dB of \|S21\| (failure note 16).
   * - D4
     - Equal drives read a gain change of 0 dB and pass, and IIP3 took its level from an option.
     - medium
     - compression.tcl checks the measured drives (−42 dBm, 20 dB step, 0.2 dB tolerance). iip3.tcl measures both levels, checks the IM3 slope (3 ± 0.2) and reports the lower level.
     - In ``make test`` the self-tests compression-equal-drives, compression-both-off, compression-swapped, compression-tolerance, iip3-slope-wrong, iip3-equal-levels and iip3-pin-refused fail their inputs as they must. ``signoff sim`` of the compression bench at tt measures drives of −42.00 and −22.00 dBm. The iip3 bench at tt gives −8.46 dBm at −35 dBm a tone, with a slope of 2.89.
   * - D5
     - A deep n-well with no port passes LVS.
     - medium
     - The core has a vdd port on the deep n-well tap and ring.
     - LVS of signoff/kazbandi_core.toml matches 16 ports, vdd among them.
   * - D6
     - The res_high_po bodies were tied to vss, but inside the ring they lie over a well.
     - medium
     - Every res_high_po of the core is drawn over n-well inside the deep n-well ring, and its body terminal is vdd in the schematic.
     - LVS matches 35 devices, and the extracted netlist gives each resistor's body as vdd.
   * - D7
     - Cc is one 44 × 44 µm MIM, larger than the generator draws, with its bottom plate on the gate.
     - medium
     - Cc is two 30 × 30 µm units a side, with top plates on the gate and bottom plates toward Lg.
     - The sp and noise benches give a worst S11 of −10.39 dB and a worst NF of 3.86 dB. The passives bench gives 3.64 pF at tt.
   * - D8
     - K alone passes a two-port with \|Δ\| > 1.
     - medium
     - stability.tcl prints µ of both modes, and the project row mu_min holds it above 1.
     - The self-test stability-mu-catches-delta reads µ below 1 for K of 2.02 and \|Δ\| of 3.92. The stability bench gives mu_min of at least 1.59 (ss_hot and ss_hot_rc_low), and 1.64 or more at the crossings.
   * - D9
     - The replica cascode M3R keeps 25 mV at ss_cold and is in triode at sf, −20 °C, 1.62 V.
     - high
     - The diode sensor is replaced by a fold that holds the replica drain one resistor drop below vdd (failure note 17).
     - In ``make headroom`` M3R keeps at least 0.18 V at all twelve points (least at ff with res and cap high), 0.27 V at sf and 0.34 V at fs. Every other bias device keeps at least 0.14 V.
   * - D10
     - The crossings ran only sp, noise and compression.
     - medium
     - make crossings runs sp, noise, compression, stability, function and start-up, with the extracted core.
     - In ``make crossings`` every binding limit run there is met at all five crossings (datasheet, Section 4). Power, mismatch and IIP3 were not run there.
   * - D11
     - A gate resistor at the core's input port also carries the current of Cc, Cex and the wiring, which overstates it 1.6 to 1.7 times.
     - medium
     - The port resistor is R_g·(C_i/C_node)², with 0.61, the largest share of the pair_cin bench over the five corners.
     - In ``make gate-split`` on commit 9918d55 (schematic core, ss_hot_rc_low, code 0) the two placements agree within 0.01 dB with 4.88 Ω, and with 31 Ω within 0.02 dB in NF and 0.01 dB in \|S21\|.
   * - D12
     - The gate formula left out the contact stack, about 50% on 3 µm fingers.
     - medium
     - R_g = (R_sq·W_f/(3·L) + R_contact + R_li + R_mcon)/N_f plus the straps.
     - spice/gate_estimate.spice states each term, with 321 Ω of poly, 152 Ω of contact, no local interconnect and 9.3 Ω of mcon a finger, and 0.72 Ω of straps.
   * - D13
     - Magic extracts each island's overlap capacitance to the deep n-well, which the well estimate would count twice.
     - low
     - The drawn well estimate subtracts the extracted part (61, 43, 41 and 40 fF) from the junction behind its spreading resistance.
     - spice/well_estimate.spice states the drawn geometry and the subtracted values, read from the extracted core. The noise bench row well_noise_db reads 0.005 to 0.013 dB.
   * - E1
     - A capacitance-only extraction hides the drawn wiring: with resistance, \|S21\| fell from 15.02 to 12.33 dB at tt and NF rose from 2.80 to 3.59 dB (code 0), and ss_hot_rc_low failed at 9.51 dB.
     - high
     - RF paths redrawn: metal4 gate and metal5 source and drain straps over the devices, mirrored for p and n, doubled bars with via arrays, stripes contacted along their width, 3 µm tank buses of metal4 under metal5, the array beside the drain straps (failure notes 23 to 28). signoff/kazbandi_core.toml extracts with resistance and holds nf_db, s21_db, s21_below_peak_db and s11_db at the five corners.
     - The core's sign-off run passes every row. At tt, ``signoff sim`` of the sp and noise benches with the core extracted both ways puts the resistance-extracted core 0.28 to 0.44 dB below the capacitance-only one in \|S21\| and 0.125 to 0.148 dB above it in NF (codes 0 to 3, datasheet Section 6).
   * - E2
     - The pair current follows iref: at 40 µA ss_hot_rc_low failed \|S21\|, at 60 µA tt failed power.
     - medium
     - The reference's range is stated, and every binding row is run at 45 and 55 µA.
     - ``make reference`` runs every binding row at ss_hot_rc_low and tt with iref at 45 and 55 µA and meets them all (datasheet Section 5.6). The thresholds are 42.1 µA (\|S21\| at ss_hot_rc_low, code 0) and 56.4 µA (power at tt), on the signed-off core with the new bias.
   * - E3
     - Under mismatch the supply current spread with σ 3.8%, and power reached 14.08 mW; no row held it.
     - medium
     - The replica doubled to twelve fingers and the sink reference made six units, which measured the larger share; the sinks give up 12.5% of their current to pay for both.
     - The project row power_mismatch_mw holds power over the ten fixed-seed samples at tt under 15 mW. On the signed-off core the σ of supply current is 2.48% with power at most 13.99 mW.
   * - E4
     - From about −10 dBm the off array switch's nodes clamp below ground and conduct; from −5 dBm devices pass 1.98 V.
     - high
     - Off switch nodes held at vg from an inverter powered from vg, on switch nodes at vss, gates behind 21 kΩ and switch wells tied to vss through 21 kΩ (failure note 29). The blocker bench and the project row blocker_margin_v, with the fault off_nodes_at_vss.
     - blocker_margin_v (code 0, every switch open) is at least 0.32 V at the five corners, and the fault takes it to −0.12 V at tt. blocker_margin_closed_v (codes 1 to 3) is at least 0.13 V but at ff_cold (−0.048 V), where the code pin's VDD stands across an on device; that row is in signoff/pending. ``make blocker-sweep`` gives the absolute maximum input (datasheet Section 5.3).
   * - E5
     - The gain-only compression row hides the buffer's distortion.
     - medium
     - IIP3 and input P1dB at five corners and the supply current against input level, as records.
     - Not built yet. The sink current change of E3 was not characterised for IIP3 beyond the stretch row at tt.
   * - E6
     - The model ships no per-corner parameters, its defaults are not the tt fit and its testbench does not compile alone.
     - medium
     - Per-corner parameter files and a standalone testbench.
     - Not built yet. model_error_db still holds the model against the transistors at the five corners.
   * - E7
     - The scripts judged a cut sweep and printed figures before every file was read.
     - medium
     - Every script checks its bench's first and last scale values (rf::check_span) and prints only after the whole body succeeds.
     - Self-tests cut every script's files at both ends, give noise a garbled second file and require empty output on failure; a stability sweep cut at 1.55 GHz fails.
   * - E8
     - The p and n halves were not drawn alike (pw1 99.9 against pw2 78.1 fF, sn stub 9.9 against 2.9 µm, dp column 40 against 20 µm).
     - medium
     - Row-end dummies in islands of their own at vss, and every p strap the mirror image of its n twin over all four rows.
     - The extraction gives pw1 to pw4 39.6 to 40.8 fF to vdd, gp and gn 262.8 and 260.1 fF, dp and dn 161.5 and 160.4 fF. The stability bench prints cm_to_dm_db: −34.0 dB at tt, code 0 (−48.5 dB against Sdd21), about as before, so the conversion is set elsewhere than by the core's drawn asymmetry.
   * - E9
     - Magic counts the metal4–metal3 overlap inside each MIM as well as the MIM.
     - low
     - None in the design; the tank is tuned on the extracted core, which carries it.
     - The tool notes, Section 7, state the figure.
   * - E10
     - μ′ is 1.003 at 10 MHz and was not printed.
     - low
     - stability.tcl prints μ′ of both modes beside μ.
     - A known-answer self-test gives μ′ = 1.129 and catches a dropped conjugate. The stability bench prints mu_prime_min of about 1.004 at tt.
   * - F1
     - Off switch nodes at vdd would put VDD across the off gate.
     - high
     - Off nodes at vg (0.71 to 0.79 V over the five corners in the bias block bench), on nodes at vss.
     - The blocker row at code 0 keeps at least 0.32 V at the five corners; the off nodes stay between −0.05 and 1.52 V.
   * - F2
     - Current steering in the cascode misses the low-gain NF.
     - medium
     - A switched tank shunt for the gain step.
     - Not built yet: the gain step is later work.
   * - F3
     - E3's replica breaks E2's power case.
     - medium
     - The replica, the sink reference and the 55 µA case budgeted together, paid for by the sinks.
     - ``make reference`` gives 14.66 mW at tt with 55 µA, and power_mismatch_mw holds the samples at 50 µA.
   * - F4
     - A 1 dB wake-up window passes a half-woken LNA.
     - medium
     - wake_us with 0.2 dB and 1% windows, from a sleep reached by transient; MP0 and MPR shortened to 2 µm for pg's slew.
     - The wake bench at the five corners, codes 0 and 3, gives wake_us of 0.58 to 0.87 µs (ss_hot), with the tone inside 0.2 dB 0.02 to 0.1 µs before the current is inside 1%. The bias block alone wakes 5.7 to 6.8% sooner (model_wake_error_pct). Run: signoff run on commit b314ce6.
   * - F5
     - The planted sleep fault could not fail its row.
     - medium
     - The mirror's pull-down left out as the sleep fault.
     - sleep_reference_pulldown takes sleep_iref_ua to 63 µA at ss_cold (signoff sim of a patched copy), against 0.04 to 0.07 µA without it at the five corners; the faults check of the fresh-clone CI run on commit a8fba1f caught it at every corner.
   * - G1
     - The reference range was measured on the C core; the RC core reaches 10 dB of \|S21\| at about 44.5 µA at ss_hot_rc_low, and the worst corner keeps 0.92 dB at 50 µA.
     - high
     - Not repaired yet. Margin goals of 11.5 dB and 4.0 dB at 50 µA, 10.5 dB and 4.3 dB at 45 µA on the RC core.
     - The review's runs (RC core, ss_hot_rc_low, 45 and 50 µA). The datasheet gives no range for this bias: signoff sim of the sp bench at ss_hot_rc_low with 42.1 µA on commit 4141b53 gives 9.59 dB.
   * - G2
     - blocker_margin_closed_v is −0.047 V at ff_cold, codes 1 to 3.
     - medium
     - Not repaired yet. An on level near 0.15 V, driven from the bias block.
     - The blocker row at codes 1 to 3 in the CI run, on the pending list.
   * - G3
     - Docs drifted from their runs (model tables, mismatch spread, C1).
     - low
     - In part: the bias block figures, the reference range's caveat and the sleep and wake-up figures name their runs on this revision. The model tables and C1 are not yet regenerated.
     - The runs named beside each figure.
   * - G4
     - The tank row and the body and drain columns are not mirrored for p and n.
     - low
     - Not repaired yet; the core is unchanged in this revision.
     - The review's extraction of the core.
   * - G5
     - fs, 1.62 V, 85 °C, low gives NF 4.141 dB against 4.138 dB at ss_hot_rc_low.
     - low
     - None needed (0.003 dB).
     - The review's run at fs; crossings keep running fs.
   * - H1
     - A DC-blocked gain-step shunt cannot be switched from lo.
     - medium
     - Not built yet: the gain step is later work.
     - None yet.
   * - H2
     - Level holders drawn like the array's are too weak, and a strong one loads vg.
     - medium
     - Not built yet: lo and the shunt's levels come with the gain step.
     - None yet.
   * - H3
     - A short shunt resistor does not track the de-Q over the res corners.
     - medium
     - Not built yet: the shunt copies the de-Q's geometry.
     - None yet.
   * - H4
     - The margin goal left out the modes' own high-gain costs.
     - medium
     - Not built yet; the sleep switches sit in the bias block and add nothing to the tank.
     - None yet.
   * - I1
     - The pin table left out the outputs' DC level.
     - medium
     - Pin table and README: the port is floating or AC-coupled.
     - A copy of the power deck at tt on 4141b53, 50 Ω from each pin to ground, run by hand and not committed: 26.3 mA, not 7.35 mA.
