Symmetric RLC four-port, known S-parameters
* ------------------------------------------------------------------------------
* fourport.sp    Symmetric RLC four-port with cross coupling
* ------------------------------------------------------------------------------

* Ports: 1 inp, 2 inn, 3 outp, 4 outn
V1 inp  0 dc 0 ac 1 portnum 1 z0 50
V2 inn  0 dc 0 ac 1 portnum 2 z0 50
V3 outp 0 dc 0 ac 1 portnum 3 z0 50
V4 outn 0 dc 0 ac 1 portnum 4 z0 50

* Series RLC through paths
RTP inp  ap  @RT@
LTP ap   bp  @LT@
CTP bp   outp @CT@
RTN inn  an  @RT@
LTN an   bn  @LT@
CTN bn   outn @CT@

* Cross coupling
RCP inp  outn @RC@
RCN inn  outp @RC@

* Differential input load
RX  inp  inn  @RX@

* Common-mode input load
* Each side returns to half the differential input, so RCM carries no
* current in the differential mode and loads the common mode alone.
EDP xp   0    inp inn 0.5
EDN xn   0    inn inp 0.5
RCP1 inp xp   @RCM@
RCN1 inn xn   @RCM@

* Output shunt
COP outp 0    @CO@
CON outn 0    @CO@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp @SWEEP@ 0
wrdata @FILE@ S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
