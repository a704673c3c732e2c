* ------------------------------------------------------------------------------
* ports.inc    Four 50 ohm ports with the specified output load
* ------------------------------------------------------------------------------
* Ports 1 and 2 are the differential input, 3 and 4 the output. The 100 ohm
* differential output port is two 50 ohm ports, and their DC blocks are
* measurement fixtures that keep the buffer's DC level off the ports.

Vport1  inp  0    dc 0 ac 1 portnum 1 z0 50
Vport2  inn  0    dc 0 ac 1 portnum 2 z0 50
Cmix_p  outp 0    250f
Cmix_n  outn 0    250f
Cblk_p  outp op   10n
Cblk_n  outn on   10n
Vport3  op   0    dc 0 ac 1 portnum 3 z0 50
Vport4  on   0    dc 0 ac 1 portnum 4 z0 50
