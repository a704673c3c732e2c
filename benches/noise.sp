* Kazbandi noise figure at the band centre
* ------------------------------------------------------------------------------
* noise.sp    Input-referred noise with a noiseless 100 ohm source
* ------------------------------------------------------------------------------
.include ../spice/kazbandi.spice
.param code   = 0
.param iref_a = 50u

Vdd vdd 0 {vdd}
.include common/dut.inc

* differential source, 50 ohm a side
* The source and the output termination are noiseless, so the input-referred
* noise is the amplifier's alone and F = 1 + Sin/(4 k 290 K 100 ohm) keeps
* the standard 290 K source at every corner temperature. Ebal_p and Ebal_n
* are an ideal balun, a measurement fixture.
Vsrc    s    0    dc 0 ac 1
Ebal_p  ep   0    s 0  0.5
Ebal_n  en   0    s 0 -0.5
Rsrc_p  ep   inp  50 noisy=0
Rsrc_n  en   inn  50 noisy=0

* mixer input and 100 ohm differential port
Cmix_p  outp 0    250f
Cmix_n  outn 0    250f
Rload   outp outn 100 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(outp,outn) Vsrc lin 41 2.35e9 2.55e9
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
* second run with the well estimate noiseless, for the wells' share
alterparam well_noise = 0
reset
noise v(outp,outn) Vsrc lin 41 2.35e9 2.55e9
setplot noise3
wrdata noise_quiet_wells.dat inoise_spectrum onoise_spectrum
.endc
.end
