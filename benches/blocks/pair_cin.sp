* Kazbandi input device capacitance split
* ------------------------------------------------------------------------------
* pair_cin.sp    Cgs and Cgd of one input device at 2.45 GHz
* ------------------------------------------------------------------------------
* M1 alone at its typical operating point (Vgs 0.69 V, Vds 1.09 V, from the
* bias block bench), drain held at AC ground, so the gate current gives
* Cgs + Cgd + Cgb and the drain current Cgd and gm.
.param code = 0
Vcode nc 0 {code}
Rcode nc 0 1meg

Vd d 0 1.09
Vg g 0 dc 0.69 ac 1
XM1 d g 0 0 sky130_fd_pr__nfet_01v8 w=350 l=0.15 nf=35 ad=52.2 as=52.2 pd=370.44 ps=370.44

.control
set num_threads=1
ac lin 1 2.45e9 2.45e9
let w      = 2*3.14159265*2.45e9
let cgg_ff = -imag(i(Vg))/w*1e15
let cgd_ff = imag(i(Vd))/w*1e15
let cgs_ff = cgg_ff - cgd_ff
let gm_ms  = -real(i(Vd))*1e3
echo "cgs_ff = $&cgs_ff"
echo "cgd_ff = $&cgd_ff"
echo "gm_ms = $&gm_ms"
.endc
.end
