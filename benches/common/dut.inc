* ------------------------------------------------------------------------------
* dut.inc    Reference, code and enable pins and the amplifier
* ------------------------------------------------------------------------------
* The including bench supplies node vdd, the input ports and the output load.

.include code.inc

* enable, tied high through 1 kohm
Ren     vdd enable 1k

* bias reference
* The reference is an ideal 50 uA with no shunt resistance, because the
* system switches it off with en and a shunt would draw current in sleep.
Iref    vdd iref   {iref_a}

Xdut    inp inn outp outn code0 code1 enable iref vdd 0 kazbandi
