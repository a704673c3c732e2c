* Kazbandi whole-circuit transient gain at the band centre
* ------------------------------------------------------------------------------
* function.sp    Transient gain at the band centre
* ------------------------------------------------------------------------------
.include ../spice/kazbandi.spice
.param code   = 0
.param iref_a = 50u
.param pin    = -42
.param amp_a  = {sqrt(8*100*1e-3*pow(10, pin/10))/2}
.param amp_b  = 0
.param f1     = {fc}
.param f2     = {fc}

Vdd vdd 0 {vdd}
.include common/dut.inc
.include common/source.inc

.control
set num_threads=1
tran 5p 12n 0 5p
let vin  = v(ep)-v(en)
let vout = v(outp)-v(outn)
linearize vin vout
set wr_singlescale
set wr_vecnames
wrdata func.dat vin vout
.endc
.end
