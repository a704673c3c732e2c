===================
Design review table
===================

1. Reviews and runs
===================

The plan was reviewed twice before the first cut, by reading it against the
specification (findings R1 to R8, C1 and C2). The first whole circuit was
then reviewed by reading and measuring it (findings D1 to D13).

A run is ``signoff run`` of signoff/kazbandi.toml and
signoff/kazbandi_core.toml at the five sign-off corners with the extracted
core, as the Results section (Section 2) of the README names them, unless a
row names a make target. Make targets ran on commit f171324 unless the row
says otherwise.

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
