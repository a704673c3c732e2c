* ------------------------------------------------------------------------------
* ports.inc    Four 50 ohm ports with the specified output load
* ------------------------------------------------------------------------------

* input ports
Vport1  inp  0    dc 0 ac 1 portnum 1 z0 50
Vport2  inn  0    dc 0 ac 1 portnum 2 z0 50

* mixer input load
Cmix_p  outp 0    250f
Cmix_n  outn 0    250f

* output ports, two 50 ohm ports for the 100 ohm differential port
* The DC blocks are measurement fixtures that keep the buffer's DC level off
* the ports.
Cblk_p  outp op   10n
Cblk_n  outn on   10n
Vport3  op   0    dc 0 ac 1 portnum 3 z0 50
Vport4  on   0    dc 0 ac 1 portnum 4 z0 50
