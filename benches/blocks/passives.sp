* Kazbandi core passives and array switches
* ------------------------------------------------------------------------------
* passives.sp    Core MIMs, resistors and switch on-resistance
* ------------------------------------------------------------------------------
* Each device is sized as in the core and measured alone.
.param code = 0
Vcode nc 0 {code}
Rcode nc 0 1meg

* supply, for the resistors' bodies
Vdd   vdd   0 {vdd}

* capacitors, read at 2.45 GHz
Vcc   n_cc  0 dc 0 ac 1
XCc1  n_cc  0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc2  n_cc  0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Vcx   n_cx  0 dc 0 ac 1
XCx   n_cx  0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
Vct   n_ct  0 dc 0 ac 1
XCt   n_ct  0 sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
Vcu   n_cu  0 dc 0 ac 1
XCu   n_cu  0 sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45

* resistors
Vrb   n_rb  0 dc 0.1
XRb   n_rb  0 vdd sky130_fd_pr__res_high_po_0p35 l=20
Vrq   n_rq  0 dc 0.1
XRq   n_rq  0 vdd sky130_fd_pr__res_high_po_2p85 l=3.0

* array switches, on, 10 mV across
Vgate g     0 {vdd}
Vs0   n_s0  0 dc 0.01
XS0   n_s0  g 0 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
Vs1   n_s1  0 dc 0.01
XS1   n_s1  g 0 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

.control
set num_threads=1
op
let rsb_kohm   = -0.1/i(Vrb)/1e3
let rdeq_ohm   = -0.1/i(Vrq)
let ron0_ohm   = -0.01/i(Vs0)
let ron1_ohm   = -0.01/i(Vs1)
ac lin 1 2.45e9 2.45e9
let w          = 2*3.14159265*2.45e9
let cc_pf      = -imag(i(Vcc))/w*1e12
let cex_ff     = -imag(i(Vcx))/w*1e15
let cfixed_ff  = -imag(i(Vct))/w*1e15
let cunit_ff   = -imag(i(Vcu))/w*1e15
let q_bit0     = 2/(w*cunit_ff*1e-15*op1.ron0_ohm)
let q_bit1     = 2/(w*2*cunit_ff*1e-15*op1.ron1_ohm)
echo "cc_pf = $&cc_pf"
echo "cex_ff = $&cex_ff"
echo "cfixed_ff = $&cfixed_ff"
echo "cunit_ff = $&cunit_ff"
echo "rsb_kohm = $&op1.rsb_kohm"
echo "rdeq_ohm = $&op1.rdeq_ohm"
echo "ron0_ohm = $&op1.ron0_ohm"
echo "ron1_ohm = $&op1.ron1_ohm"
echo "q_bit0 = $&q_bit0"
echo "q_bit1 = $&q_bit1"
.endc
.end
