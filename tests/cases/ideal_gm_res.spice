* Output current is gain * vd * (1 - cubic * vd^2), from global parameters that the test defines.
.subckt gm_res inp inn outp outn vpb prep ibias vdd vss
bp vss outp i = {gain} * v(inp, inn) * (1 - {cubic} * v(inp, inn) ^ 2)
bn vss outn i = -{gain} * v(inp, inn) * (1 - {cubic} * v(inp, inn) ^ 2)

* bias input and replica output as a 50 kohm load and a half-supply source
rbias ibias vss 50k
bprep prep vss v = v(vdd, vss) / 2
rpb vpb vss 1g
.ends
