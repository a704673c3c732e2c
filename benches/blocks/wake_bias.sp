* Kazbandi bias block wake-up
* ------------------------------------------------------------------------------
* wake_bias.sp    Bias block wake-up from sleep, with the pair's DC load
* ------------------------------------------------------------------------------
.param code   = 0
.param iref_a = 50u
.param t_wake = 1.02u

* band code, unused by this block
Vcode nc 0 {code}
Rcode nc 0 1meg

* supply, enable and reference, timed as in the whole-circuit wake bench
Vdd_b  vdd_b 0 {vdd}
Ven_b  ena_b 0 pwl(0 {vdd} 20n {vdd} 21n 0 {t_wake} 0 {t_wake+1n} {vdd})
Ren_b  ena_b enable_b 1k
Iref_b vdd_b iref_b pwl(0 {iref_a} 20n {iref_a} 21n 0 {t_wake} 0 {t_wake+1n} {iref_a})
.include ../common/bias_alone.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 2.3u 0 2n
let ibias = -i(Vdd_b)
let ven   = v(enable_b)
wrdata wake_bias.dat ibias ven
.endc
.end
