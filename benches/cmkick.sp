* Kazbandi common-mode kick
* ------------------------------------------------------------------------------
* cmkick.sp    Common-mode step at the input, decay at the output
* ------------------------------------------------------------------------------
.include ../spice/kazbandi.spice
.param code   = 0
.param iref_a = 50u

Vdd vdd 0 {vdd}
.include common/dut.inc

* common-mode kick, both halves together
* Nothing terminates the common mode here, so an instability that the
* stability bench's 25 ohm common-mode ports would damp shows as a ring that
* does not decay.
Vkick   ek   0    pwl(0 0 2n 0 2.02n 50m 2.5n 50m 2.52n 0)
Rsrc_p  ek   inp  50
Rsrc_n  ek   inn  50

* mixer input and 100 ohm differential port
Cmix_p  outp 0    250f
Cmix_n  outn 0    250f
Rload   outp outn 100

.control
set num_threads=1
tran 1p 12n 0 1p
let vcm = (v(outp)+v(outn))/2
meas tran early_max max vcm from=2.5n to=4.5n
meas tran early_min min vcm from=2.5n to=4.5n
meas tran late_max  max vcm from=10n to=12n
meas tran late_min  min vcm from=10n to=12n
let early = early_max - early_min
let late  = late_max - late_min
let ratio = late/early
let early_mv = early*1000
let late_mv = late*1000
echo "cm_early_mv = $&early_mv"
echo "cm_late_mv = $&late_mv"
echo "cm_decay_ratio = $&ratio"
.endc
.end
