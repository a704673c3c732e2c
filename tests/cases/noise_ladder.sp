Differential ladder, known noise figure
* ------------------------------------------------------------------------------
* noise_ladder.sp    Differential C-L-R ladder for the noise figure
* ------------------------------------------------------------------------------

* Differential source EMF through an ideal balun
VSRC s  0  dc 0 ac 1
EP   sp 0  s 0  0.5
EN   sn 0  s 0 -0.5

* Noiseless 50 ohm source resistors
RSP  sp ip 50 noisy=0
RSN  sn in 50 noisy=0

* Ladder, one per side
C1P  ip 0  @C1@
L1P  ip bp @L1@
R2P  bp 0  @R2@ dtemp=@DTEMP@
C1N  in 0  @C1@
L1N  in bn @L1@
R2N  bn 0  @R2@ dtemp=@DTEMP@

.temp @TEMP@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(bp,bn) VSRC lin 101 1.8e9 3.2e9
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
