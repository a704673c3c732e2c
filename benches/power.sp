* Kazbandi supply power at rest
* ------------------------------------------------------------------------------
* power.sp    Supply power at rest
* ------------------------------------------------------------------------------
.include ../spice/kazbandi.spice
.param code   = 0
.param iref_a = 50u
.param amp_a  = 0
.param amp_b  = 0
.param f1     = 2.45e9
.param f2     = 2.45e9

* The reference current enters from the supply, so the bias reference's
* power is counted with the rest.
Vdd vdd 0 {vdd}
.include common/dut.inc
.include common/source.inc

.control
set num_threads=1
tran 0.1n 200n
let isupply = -i(Vdd)
set wr_singlescale
set wr_vecnames
wrdata power.dat isupply
.endc
.end
