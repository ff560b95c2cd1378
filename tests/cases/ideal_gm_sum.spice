* The comparator input is y = sum_gain * (v(v1p, v1n) + v(v2p, v2n)) - sum_offset, less direct for
* a high b and plus direct for a low one, from global parameters that the test defines. sum_offset
* is the trip point referred to the comparator input, in V, and sum_common the output common mode.
.subckt gm_sum v1p v1n v2p v2n b outp outn ibias vdd vss
by y vss v = {sum_gain} * (v(v1p, v1n) + v(v2p, v2n)) - {sum_offset} - (v(b, vss) > v(vdd, vss) / 2 ? {direct} : -{direct})
bp outp vss v = {sum_common} + v(y, vss) / 2
bn outn vss v = {sum_common} - v(y, vss) / 2

* bias input as a 50 kohm load, gates as small capacitors
rbias ibias vss 50k
c1p v1p vss 50f
c1n v1n vss 50f
c2p v2p vss 50f
c2n v2n vss 50f
cb b vss 2f
.ends
