* Kazbandi gain compression at 2.45 GHz
* ------------------------------------------------------------------------------
* compression.sp    Gain change between low and high drive
* ------------------------------------------------------------------------------
.include ../spice/kazbandi.spice
.param code   = 1
.param iref_a = 50u
.param pin    = -42
.param amp_a  = {sqrt(8*100*1e-3*pow(10, pin/10))/2}
.param amp_b  = 0
.param f1     = 2.45e9
.param f2     = 2.45e9

Vdd vdd 0 {vdd}
.include common/dut.inc
.include common/source.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 12n 0 2p
let vin  = v(ep)-v(en)
let vout = v(outp)-v(outn)
linearize vin vout
wrdata comp_lo.dat vin vout
alterparam pin = -22
reset
tran 2p 12n 0 2p
let vin  = v(ep)-v(en)
let vout = v(outp)-v(outn)
linearize vin vout
wrdata comp_hi.dat vin vout
.endc
.end
