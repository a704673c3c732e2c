* Kazbandi stability factor, differential and common mode
* ------------------------------------------------------------------------------
* stability.sp    Four-port S-parameters for K and mu
* ------------------------------------------------------------------------------
.include ../spice/kazbandi.spice
.param code   = 0
.param iref_a = 50u

Vdd vdd 0 {vdd}
.include common/dut.inc
.include common/ports.inc

.control
set num_threads=1
sp dec 100 0.1e9 10e9 0
set wr_singlescale
set wr_vecnames
wrdata stab.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
