* vcm at half supply, the reference as a 40 kohm load, and each output a 10 uA source
.subckt bias iref ib_gmin ib_gf ib_gr ib_cmfb ib_qenh ib_dac ib_sum vcm vdd vss
rref iref vss 40k
bvcm vcm vss v = v(vdd, vss) / 2
igmin vdd ib_gmin 10u
igf vdd ib_gf 10u
igr vdd ib_gr 10u
icmfb vdd ib_cmfb 10u
iqenh vdd ib_qenh 10u
idac vdd ib_dac 10u
isum vdd ib_sum 10u
.ends
