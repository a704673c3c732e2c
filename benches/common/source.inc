* ------------------------------------------------------------------------------
* source.inc    Differential 100 ohm sine source and the output load
* ------------------------------------------------------------------------------
* Each half is a sine of amplitude amp_a (half the differential EMF) behind
* 50 ohm; the tone frequencies come from the bench as f1 and f2 (amp_b on f2,
* zero for a single tone). emf carries the differential EMF for the scripts.

Vsig_p1 ep   m_p  sin(0 {amp_a} {f1})
Vsig_p2 m_p  0    sin(0 {amp_b} {f2})
Vsig_n1 en   m_n  sin(0 {-amp_a} {f1})
Vsig_n2 m_n  0    sin(0 {-amp_b} {f2})
Rsrc_p  ep   inp  50
Rsrc_n  en   inn  50

* mixer input and 100 ohm differential port
Cmix_p  outp 0    250f
Cmix_n  outn 0    250f
Rload   outp outn 100
