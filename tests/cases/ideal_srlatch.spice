* SR latch with active-low inputs and a 1 ps state time constant
.subckt srlatch s r q qb vdd vss
bstate vss state i = (v(s, vss) < v(vdd, vss) / 2 ? 1 - v(state, vss) : 0) - (v(r, vss) < v(vdd, vss) / 2 ? v(state, vss) : 0)
cstate state vss 1p
rstate state vss 1g
bq q vss v = v(vdd, vss) * v(state, vss)
bqb qb vss v = v(vdd, vss) * (1 - v(state, vss))
.ends
