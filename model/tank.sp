* Kazbandi model block, load tank
* ------------------------------------------------------------------------------
* tank.sp    Differential tank impedance for each band code
* ------------------------------------------------------------------------------
.include stage.inc
.param tank_code = 0
.param tank_b0   = {tank_code-2*floor(tank_code/2)}
.param tank_b1   = {floor(tank_code/2)}

* band code
Vcode0  c0   0    {vdd*tank_b0}
Vcode1  c1   0    {vdd*tank_b1}
Rcode0  c0   code0 1k
Rcode1  c1   code1 1k

* quiet input side
Rsrc_p  inp  0    50
Rsrc_n  inn  0    50

* load inductors, routes and buffer
XLdp    vdd  ldp  lumped_inductor l=2.7n
XLdn    vdd  ldn  lumped_inductor l=2.7n
XRTdp   ldp  dp   0 route_estimate length=200
XRTdn   ldn  dn   0 route_estimate length=200
Xbuf    dp   dn   outp outn vbf vdd 0 kazbandi_buffer
Cmix_p  outp 0    250f
Cmix_n  outn 0    250f
Rload   outp outn 100

* test current, 1 A from dn into dp
Iinj    dn   dp   dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach c 0 1 2 3
  alterparam tank_code = $c
  reset
  ac lin 31 2.3e9 2.6e9
  wrdata tank_code_$c v(dp) v(dn)
  destroy all
end
.endc
.end
