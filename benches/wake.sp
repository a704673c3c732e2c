* Kazbandi wake-up from sleep
* ------------------------------------------------------------------------------
* wake.sp    Wake-up from a sleep state reached by transient
* ------------------------------------------------------------------------------
.include ../spice/kazbandi.spice
.param code   = 0
.param iref_a = 50u
.param pin    = -42
.param amp    = {sqrt(8*100*1e-3*pow(10, pin/10))/2}
.param asleep = 1
.param t_wake = 1.02u
.param t_tone = {asleep*(t_wake - 40n) + 2n}

* supply, enable and reference
* en falls at 20 ns from a running state and rises again at t_wake, and the
* reference steps with it. With asleep = 0 the same bench keeps en high and
* gives the steady tone.
Vdd   vdd  0    {vdd}
Ven   ena  0    pwl(0 {vdd} 20n {vdd} 21n {vdd*(1-asleep)} {t_wake} {vdd*(1-asleep)} {t_wake+1n} {vdd})
Ren   ena  enable 1k
Iref  vdd  iref pwl(0 {iref_a} 20n {iref_a} 21n {iref_a*(1-asleep)} {t_wake} {iref_a*(1-asleep)} {t_wake+1n} {iref_a})
.include common/code.inc
Xdut  inp inn outp outn code0 code1 enable iref vdd 0 kazbandi

* bias block alone, with its own supply, for the model's wake-up time
Vdd_b  vdd_b 0 {vdd}
Ren_b  ena enable_b 1k
Iref_b vdd_b iref_b pwl(0 {iref_a} 20n {iref_a} 21n {iref_a*(1-asleep)} {t_wake} {iref_a*(1-asleep)} {t_wake+1n} {iref_a})
.include common/bias_alone.inc

* tone at the band centre in 6 ns bursts every 40 ns
* The amplifier settles within each burst's 4 ns top, and between bursts
* the simulator takes long steps, so a microsecond of wake-up costs about
* a sixth of a continuous tone. Each burst is compared with the same burst
* of the en-high run.
Venv  envl 0    pulse(0 1 {t_tone} 1n 1n 4n 40n)
Bsig_p ep   0    v={amp}*v(envl)*sin({6.283185307179586*fc}*(time-{t_tone}))
Bsig_n en   0    v={-amp}*v(envl)*sin({6.283185307179586*fc}*(time-{t_tone}))
Rsrc_p ep   inp  50
Rsrc_n en   inn  50

* mixer input and 100 ohm differential port
Cmix_p  outp 0    250f
Cmix_n  outn 0    250f
Rload   outp outn 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 2.3u 0 1n
let isupply = -i(Vdd)
let vout = v(outp)-v(outn)
let vin  = v(ep)-v(en)
let ven  = v(enable)
let ibias = -i(Vdd_b)
wrdata wake.dat isupply vout vin ven ibias
alterparam asleep = 0
reset
tran 20p 124n 0 1n
let vout = v(outp)-v(outn)
let vin  = v(ep)-v(en)
wrdata wake_ref.dat vout vin
.endc
.end
