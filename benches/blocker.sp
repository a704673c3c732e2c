* Kazbandi device voltages under a blocker at 2.45 GHz
* ------------------------------------------------------------------------------
* blocker.sp    Node voltages of every device under a strong tone
* ------------------------------------------------------------------------------
.include ../spice/kazbandi.spice
.param code   = 0
.param iref_a = 50u
.param pin    = -10
.param amp_a  = {sqrt(8*100*1e-3*pow(10, pin/10))/2}
.param amp_b  = 0
.param f1     = 2.45e9
.param f2     = 2.45e9

Vdd vdd 0 {vdd}
.include common/dut.inc
.include common/source.inc

* drive level for the post script
Vpin    pin_dbm 0 {pin}
Rpin    pin_dbm 0 1meg

* The core's inner nets are flat in its extraction (xpair_xp) and
* hierarchical on the schematic (xpair.xp). The separator below is the one
* edit between the two, "_" for the extracted core and "." for --schematic.
.control
set num_threads=1
set sep = "_"
tran 5p 16n 0 5p

* top level and core ports
let vin   = v(ep)-v(en)
let pin   = v(pin_dbm)
let vdd   = v(vdd)
let dp    = v(xdut.dp)
let dn    = v(xdut.dn)
let sp    = v(xdut.sp)
let sn    = v(xdut.sn)
let vg    = v(xdut.vg)
let vcas  = v(xdut.vcas)
let vbf   = v(xdut.vbf)
let iref  = v(iref)
let code0 = v(code0)
let code1 = v(code1)
let pw1   = v(xdut.pw1)
let pw2   = v(xdut.pw2)
let pw3   = v(xdut.pw3)
let pw4   = v(xdut.pw4)
let outp  = v(outp)
let outn  = v(outn)

* core inner nets
let xp     = v(xdut.xcore.xpair{$sep}xp)
let xn     = v(xdut.xcore.xpair{$sep}xn)
let gp     = v(xdut.xcore.xpair{$sep}gp)
let gn     = v(xdut.xcore.xpair{$sep}gn)
let x0     = v(xdut.xcore.xarray{$sep}x0)
let y0     = v(xdut.xcore.xarray{$sep}y0)
let x1     = v(xdut.xcore.xarray{$sep}x1)
let y1     = v(xdut.xcore.xarray{$sep}y1)
let g0     = v(xdut.xcore.xarray{$sep}g0)
let g1     = v(xdut.xcore.xarray{$sep}g1)
let bias0  = v(xdut.xcore.xarray{$sep}bias0)
let bias1  = v(xdut.xcore.xarray{$sep}bias1)
let w0     = v(xdut.xcore.xarray{$sep}w0)
let w1     = v(xdut.xcore.xarray{$sep}w1)

* buffer and bias inner nets, always schematic
let sink_p = v(xdut.xbuf.gp)
let sink_n = v(xdut.xbuf.gn)
let pg     = v(xdut.xbias.pg)
let pc     = v(xdut.xbias.pc)
let pk     = v(xdut.xbias.pk)
let pb     = v(xdut.xbias.pb)
let rx     = v(xdut.xbias.x)
let ry     = v(xdut.xbias.y)

set wr_singlescale
set wr_vecnames
wrdata blocker.dat vin pin vdd dp dn sp sn vg vcas vbf iref code0 code1
+ pw1 pw2 pw3 pw4 outp outn xp xn gp gn x0 y0 x1 y1 g0 g1 bias0 bias1 w0 w1
+ sink_p sink_n pg pc pk pb rx ry
.endc
.end
