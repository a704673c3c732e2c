Memoryless cubic and a square-law supply current over rising levels
* ------------------------------------------------------------------------------
* p1db_cubic.sp    Memoryless cubic over the levels of the p1db bench
* ------------------------------------------------------------------------------

* EMF of the 100 ohm source at the level, dBm available
.param pin = -42
.param amp = {sqrt(8*100*1e-3*pow(10, pin/10))}
VT   vin  0 dc 0 sin(0 {amp} 2.45e9)

* vout = a1 v + a3 v^3
ECUB vout 0 poly(1) vin 0 0 @A1@ 0 @A3@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level @LEVELS@
  alterparam pin = $level
  reset
  tran 1p 12n 0 2p
  let isupply = @I0@ + @K@ * v(vin) * v(vin)
  wrdata p1db_{$level}.dat vin vout isupply
end
.endc
.end
