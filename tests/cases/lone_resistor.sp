Lone 50 ohm resistor noise at 290 K
* ------------------------------------------------------------------------------
* lone_resistor.sp    Open-circuit noise of one 50 ohm resistor
* ------------------------------------------------------------------------------

* Noise input, away from the resistor
VIN  a 0 dc 0 ac 1
RIN  a 0 1k noisy=0

* The resistor at 290 K whatever the corner temperature
R50  b 0 50 dtemp=@DTEMP@

.temp @TEMP@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(b) VIN lin 3 1e9 3e9
setplot noise1
wrdata lone.dat onoise_spectrum inoise_spectrum
.endc
.end
