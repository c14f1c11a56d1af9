* cap_match: capacitance of each top plate of the 1:1 cap_cmim array, the other plates at ground
VA a 0 dc {vdd} ac 1
XA a 0 0 gw_cmim_1x1
VB b 0 dc {vdd} ac 1
XB 0 b 0 gw_cmim_1x1

.control
ac lin 1 1meg 1meg
let c_a_ff = 1e15 * abs(imag(i(VA))) / (2 * pi * 1e6)
let c_b_ff = 1e15 * abs(imag(i(VB))) / (2 * pi * 1e6)
let mismatch_pct = 100 * (c_a_ff / c_b_ff - 1)
print c_a_ff
print c_b_ff
print mismatch_pct
.endc
