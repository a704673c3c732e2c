* Kazbandi model block, output buffer
* ------------------------------------------------------------------------------
* buffer.sp    Buffer voltage gain and input-referred noise
* ------------------------------------------------------------------------------
.param iref_a = 50u

Vdd     vdd  0    {vdd}
Iref    vdd  iref {iref_a}
Xbias   iref vdd  vg   vcas vbf vdd 0 kazbandi_bias

* differential drive at the supply level
* The controlled sources are an ideal balun, a measurement fixture, so the
* buffer's noise is referred to its own input.
Vsrc    s    0    dc 0 ac 1
Vtop    top  0    {vdd}
Ebal_p  dp   top  s 0  0.5
Ebal_n  dn   top  s 0 -0.5

* buffer and mixer load
Xbuf    dp   dn   outp outn vbf vdd 0 kazbandi_buffer
Cmix_p  outp 0    250f
Cmix_n  outn 0    250f
Rload   outp outn 100 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(outp,outn) Vsrc lin 31 2.3e9 2.6e9
setplot noise1
wrdata buffer_noise.dat inoise_spectrum onoise_spectrum
ac lin 31 2.3e9 2.6e9
wrdata buffer_ac.dat v(outp) v(outn)
.endc
.end
