===================
Design review table
===================

Two reviews of the plan, made before the first cut by reading it against the
specification, found the cases below. Each finding below names the test or run that covers it in
this design and what that run showed. Runs are signoff run of
signoff/kazbandi.toml (all four sign-off corners) unless the row names a make
target; every figure is from the schematic.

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
     - ``make headroom`` at ss_cold and ff_cold, end of a 200 ns transient: Vds − Vdsat is 0.79 and 1.24 V for M1/M2, 0.71 and 0.65 V for M3/M4, 0.78 and 0.73 V for the followers and 0.64 and 1.09 V for the sinks. The bias replica's cascode M3R has only 0.025 V at ss_cold (failure note 10).
   * - R2
     - The input resonance left out the series Cc: S11 −6.4 dB at ff_cold, code 3.
     - high
     - Lg + Ls resonate Cc in series with Cgs, Cex and the Miller Cgd.
     - sp bench, all codes: worst S11 −14.5 dB (ss_hot, code 0); −15.6 dB at ff_cold, code 3.
   * - R3
     - An instance temp=16.85 gives a 317 K source, and dtemp={16.85-temper} no noise.
     - medium
     - Noiseless source and output resistors, F = 1 + S_in/(4k·290 K·100 Ω).
     - Self-tests noise-reference-ignores-temp and noise-lone-resistor (8.0e-19 V²/Hz at −20, 27 and 85 °C), and the RLC known-answer tests of noise.tcl, all passing in ``make test``.
   * - R4
     - The gate swing at −22 dBm is 50 to 57 mV, and the pair alone compresses 0.4 to 0.63 dB.
     - high
     - Pair and buffer budgeted together; Cex lowers the input Q (failure note 12).
     - compression bench: worst gain change 0.52 dB (ss_cold); ``make crossings``: 0.52 dB at ff with res and cap high, 0.50 dB at tt, −20 °C.
   * - R5
     - Swapping the code bits moves the model error by only 0.6 dB.
     - medium
     - The model fault inverts both code pins at the top level.
     - Not run: the model, its bench and its fault are not built yet (signoff/pending: model, model_bench, model_fault).
   * - R6
     - A tail device makes the common mode unstable near 3 to 3.5 GHz.
     - high
     - No tail; each source has its own Ls, and the replica sets the current through vg.
     - stability bench: least K of the differential and the 25 Ω common-mode two-ports from 0.1 to 10 GHz is 25.9 (ff_cold, code 0). ``make cmkick``: a 50 mV common-mode step with the transient benches' load (no common-mode termination) swings 3e-4 as much from 10 to 12 ns as from 2.5 to 4.5 ns at ff_cold, so it decays.
   * - R7
     - Code 0 sits 1.0 to 1.2 dB below its peak at the slow corners.
     - high
     - Each code fitted to the whole \|S21\|, units sized with area and edge capacitance, tank Q near 3.6.
     - sp bench: worst centre below peak 0.42 dB (ss_cold, code 3); ``make crossings``: 0.45 dB at ff with res and cap high.
   * - R8
     - The gain chain left out M1's Miller capacitance: S21 near 8.6 dB at ss_hot.
     - high
     - fT,eff taken with Cgs + (1 + gm1/gm3)·Cgd; the datasheet gives the split.
     - pair_cin bench of ``make blocks``: Cgs 260 fF, Cgd 146 fF, gm 30.6 mS at tt. sp and noise benches at ss_hot: \|S21\| at least 13.8 dB, NF at most 3.30 dB.
   * - C1
     - No planned run holds the binding rows to the extracted core; only kind models judges them, on schematics.
     - high
     - A configuration of kind analog for kazbandi_core, with the same binding rows and corners, placing the extracted core among the schematic buffer, bias, inductors and well networks.
     - Not built yet: the core is not drawn. signoff/pending lists core_layout, core_analog_config and layout_fault.
   * - C2
     - One body node for both devices of a pair makes the well's noise common mode, so the bench cannot see it.
     - medium
     - Each device has its own p-well island, R_SB and body port, each with its own estimate network; the noise bench reports the wells' share.
     - Noise bench at tt and ss_hot, code 0, on a copy with the plan's shared wells (one body node and one network of twice the area for each pair): NF 2.51 and 3.33 dB, and well_noise_db read below 1e-6 dB at both, so the shared node hid the well noise completely. With separate islands the same runs give 2.53 and 3.30 dB, of which the wells take 0.033 and 0.041 dB; row well_noise_db (at most 0.2 dB) holds 0.02 to 0.04 dB at every corner. The share is smaller than the case's estimate of 0.2 dB, whose 500 Ω a side is nearly twice the planned spreading resistance of 270 Ω.
