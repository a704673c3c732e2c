* Kazbandi two-tone intercept at 2.45 GHz
* ------------------------------------------------------------------------------
* iip3.sp    Two-tone third-order intercept
* ------------------------------------------------------------------------------
.include ../spice/kazbandi.spice
.param code   = 1
.param iref_a = 50u
.param pin    = -35
.param amp_a  = {sqrt(8*100*1e-3*pow(10, pin/10))/2}
.param amp_b  = {amp_a}

* Both tones and both third-order products are multiples of 10 MHz, so the
* script's 100 ns window holds whole periods of all four.
.param f1     = 2.43e9
.param f2     = 2.47e9

* The third-order products are about 0.1 mV at -35 dBm. At the default
* tolerances the solver's own error lies only 25 dB below them on the
* extracted core and moves the slope by 0.3 dB/dB, so the tolerances are
* tightened here.
.option reltol=1e-5 vntol=1e-8 abstol=1e-14

Vdd vdd 0 {vdd}
.include common/dut.inc
.include common/source.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 4p 110n 0 4p
let vin  = v(ep)-v(en)
let vout = v(outp)-v(outn)
linearize vin vout
wrdata iip3_low.dat vin vout
alterparam pin = -30
reset
tran 4p 110n 0 4p
let vin  = v(ep)-v(en)
let vout = v(outp)-v(outn)
linearize vin vout
wrdata iip3_high.dat vin vout
.endc
.end
