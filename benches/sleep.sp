* Kazbandi sleep current
* ------------------------------------------------------------------------------
* sleep.sp    Supply current in sleep, reached from a running state
* ------------------------------------------------------------------------------
.include ../spice/kazbandi.spice
.param code       = 0
.param iref_a     = 50u
.param driven     = 0
.param iref_sleep = {driven*iref_a}

* supply, enable and reference
* en falls at 20 ns from a running state. The reference has its own
* source, so the supply current leaves it out, and it either follows en to
* zero or stays driven.
Vdd   vdd  0    {vdd}
Ven   ena  0    pwl(0 {vdd} 20n {vdd} 21n 0)
Ren   ena  enable 1k
Vref  vref 0    {vdd}
Iref  vref iref pwl(0 {iref_a} 20n {iref_a} 21n {iref_sleep})
.include common/code.inc
Xdut  inp inn outp outn code0 code1 enable iref vdd 0 kazbandi

* quiet differential input, 50 ohm a side
Rsrc_p  inp  0    50
Rsrc_n  inn  0    50

* mixer input and 100 ohm differential port
Cmix_p  outp 0    250f
Cmix_n  outn 0    250f
Rload   outp outn 100

* Gear integration, because the trapezoidal rule rings the capacitor currents
* by microamps from step to step, and the leakage that is measured is nA.
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all @m.xdut.xbuf.xmfp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbuf.xmfn.msky130_fd_pr__nfet_01v8[id]
tran 1n 1.5u 0 2n
let isupply = -i(Vdd)
let ipair   = l.xdut.xldp.ll#branch + l.xdut.xldn.ll#branch
let ibuffer = @m.xdut.xbuf.xmfp.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbuf.xmfn.msky130_fd_pr__nfet_01v8[id]
wrdata sleep_off.dat isupply ipair ibuffer
alterparam driven = 1
reset
save all @m.xdut.xbuf.xmfp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbuf.xmfn.msky130_fd_pr__nfet_01v8[id]
tran 1n 1.5u 0 2n
let isupply = -i(Vdd)
let iref = -i(Vref)
wrdata sleep_driven.dat isupply iref
.endc
.end
