* Kazbandi input 1 dB compression point at 2.45 GHz
* ------------------------------------------------------------------------------
* p1db.sp    Gain and supply current over rising input levels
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

* The levels must be those of scripts/p1db.tcl, which checks each file's
* measured drive against its name. Each run starts afresh from the
* operating point, as the compression bench's two runs do.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level -42 -30 -24 -20 -17 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5
  alterparam pin = $level
  reset
  tran 2p 12n 0 2p
  let vin     = v(ep)-v(en)
  let vout    = v(outp)-v(outn)
  let isupply = -i(Vdd)
  linearize vin vout isupply
  wrdata p1db_{$level}.dat vin vout isupply
end
.endc
.end
