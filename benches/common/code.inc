* ------------------------------------------------------------------------------
* code.inc    Band code pins and band centre
* ------------------------------------------------------------------------------

* band code, static pins through 1 kohm
.param code_b0 = {code-2*floor(code/2)}
.param code_b1 = {floor(code/2)}
.param fc      = {code == 0 ? 2.55e9 : code == 1 ? 2.45e9 : code == 2 ? 2.40e9 : 2.35e9}
Vcode0  c0  0      {vdd*code_b0}
Vcode1  c1  0      {vdd*code_b1}
Rcode0  c0  code0  1k
Rcode1  c1  code1  1k
