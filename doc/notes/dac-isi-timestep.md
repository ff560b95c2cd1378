# DAC bench stopped by a timestep failure

The dac_isi bench stopped at tt and ss_cold with "timestep too small" on the branch of the source
that held the gm_sum inputs at vdd/2, first through 1 kohm and then directly. A shunt conductance
on every node (rshunt) did not help. The gm_sum gates couple to its outputs, which swing each time
the bit changes, and the bare source left nothing to take that charge.

The gm_sum inputs now sit behind 1 kohm and 2 pF to ground, about the capacitance of a resonator
node, which is what holds them in the top level. The bench then runs its 1200 ns at tt and ss_cold.
