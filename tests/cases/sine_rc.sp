Sine through a gain and RC low-pass
* ------------------------------------------------------------------------------
* sine_rc.sp    Sine through a gain and an RC low-pass
* ------------------------------------------------------------------------------

VIN  vin 0  dc 0 sin(0 @AMP@ @FREQ@)
EAMP x   0  vin 0 @GAIN@
R1   x   vout @R@
C1   vout 0 @C@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p @STOP@ 0 @STEP@
wrdata @FILE@ vin vout
.endc
.end
