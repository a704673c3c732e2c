Memoryless cubic, one or two tones
* ------------------------------------------------------------------------------
* cubic.sp    Memoryless cubic driven by one or two tones
* ------------------------------------------------------------------------------

* Two tones in series; a zero amplitude leaves one
VT1  vin a  dc 0 sin(0 @AMP1@ @FREQ1@)
VT2  a   0  dc 0 sin(0 @AMP2@ @FREQ2@)

* vout = a1 v + a3 v^3
ECUB vout 0 poly(1) vin 0 0 @A1@ 0 @A3@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p @STOP@ 0 @STEP@
wrdata @FILE@ vin vout
.endc
.end
