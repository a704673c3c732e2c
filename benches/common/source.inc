* ------------------------------------------------------------------------------
* source.inc    Differential 100 ohm sine source and the output load
* ------------------------------------------------------------------------------

* two tones a half behind 50 ohm
* amp_a is half the differential EMF at f1, and amp_b is zero for one tone.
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
