* Kazbandi model block, input stage
* ------------------------------------------------------------------------------
* input.sp    Input match, transconductance and input-side noise
* ------------------------------------------------------------------------------
.include stage.inc
.param code_b0 = {code-2*floor(code/2)}
.param code_b1 = {floor(code/2)}

* band code
Vcode0  c0   0    {vdd*code_b0}
Vcode1  c1   0    {vdd*code_b1}
Rcode0  c0   code0 1k
Rcode1  c1   code1 1k

* differential source, 50 ohm a side
Vsrc    s    0    dc 0 ac 1
Ebal_p  ep   0    s 0  0.5
Ebal_n  en   0    s 0 -0.5
Rsrc_p  ep   inp  50 noisy=0
Rsrc_n  en   inn  50 noisy=0

* drain current sense
* The drains return to the supply through 1 ohm, so the drain current is
* read without the tank, whose own noise the tank term carries.
Rsen_p  vdd  dp   1 noisy=0
Rsen_n  vdd  dn   1 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 31 2.3e9 2.6e9
wrdata input_ac.dat v(ep) v(en) v(inp) v(inn) v(dp) v(dn)
noise v(dp,dn) Vsrc lin 7 2.3e9 2.6e9 1
setplot noise1
wrdata input_noise.dat all
.endc
.end
