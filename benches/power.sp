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
save all @m.xdut.xbuf.xmfp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbuf.xmfn.msky130_fd_pr__nfet_01v8[id]
tran 0.1n 200n
let isupply = -i(Vdd)
let ipair   = l.xdut.xldp.ll#branch + l.xdut.xldn.ll#branch
let ibuffer = @m.xdut.xbuf.xmfp.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbuf.xmfn.msky130_fd_pr__nfet_01v8[id]
set wr_singlescale
set wr_vecnames
wrdata power.dat isupply ipair ibuffer
.endc
.end
