* Kazbandi start-up from a supply ramp
* ------------------------------------------------------------------------------
* startup.sp    Start-up from a supply and reference ramp
* ------------------------------------------------------------------------------
.include ../spice/kazbandi.spice
.param code   = 0
.param iref_a = 50u

* supply and reference ramp
* The reference current ramps with the supply, as a bandgap's output would.
* Iramp falls from iref_a to zero against the steady reference of dut.inc,
* so the net reference rises from zero to iref_a over the supply ramp.
Vdd    vdd  0    pwl(0 0 1u {vdd})
Iramp  iref vdd  pwl(0 {iref_a} 1u 0)
.include common/dut.inc

* quiet differential input, 50 ohm a side
Rsrc_p  inp  0    50
Rsrc_n  inn  0    50

* mixer input and 100 ohm differential port
Cmix_p  outp 0    250f
Cmix_n  outn 0    250f
Rload   outp outn 100

* The cascode sources are read by their names in the extracted core, because
* signoff renames inner nets only for a drawn cell placed in the deck itself.
.control
set num_threads=1
tran 1n 5u 0 2n uic

* pair currents, bodies and their sources
let i_m1  = l.xdut.xlsp.ll#branch
let i_m2  = l.xdut.xlsn.ll#branch
let vb_1  = v(xdut.pw1)
let vs_1  = v(xdut.sp)
let vb_2  = v(xdut.pw2)
let vs_2  = v(xdut.sn)
let vb_3  = v(xdut.pw3)
let vs_3  = v(xdut.xcore.xpair_xp)
let vb_4  = v(xdut.pw4)
let vs_4  = v(xdut.xcore.xpair_xn)
set wr_singlescale
set wr_vecnames
wrdata startup.dat i_m1 i_m2 vb_1 vs_1 vb_2 vs_2 vb_3 vs_3 vb_4 vs_4
.endc
.end
