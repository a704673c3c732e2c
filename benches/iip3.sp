* Kazbandi two-tone intercept at 2.45 GHz
* ------------------------------------------------------------------------------
* iip3.sp    Tones at 2.43 and 2.47 GHz, -30 dBm each, band code 1
* ------------------------------------------------------------------------------
* Both tones and both third-order products are multiples of 10 MHz, so the
* script's 100 ns window holds whole periods of all four.
.include ../spice/kazbandi.spice
.param code   = 1
.param iref_a = 50u
.param pin    = -30
.param amp_a  = {sqrt(8*100*1e-3*pow(10, pin/10))/2}
.param amp_b  = {amp_a}
.param f1     = 2.43e9
.param f2     = 2.47e9

Vdd vdd 0 {vdd}
.include common/dut.inc
.include common/source.inc

.control
set num_threads=1
tran 4p 110n 0 4p
let vin  = v(ep)-v(en)
let vout = v(outp)-v(outn)
linearize vin vout
set wr_singlescale
set wr_vecnames
wrdata iip3.dat vin vout
.endc
.end
