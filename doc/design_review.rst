Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who read only the
specification and the plan. Each finding below was shown with a failing case, and the plan was
changed before any circuit was drawn. The second table holds the cases of a later review of the
plan, each checked by the shortest simulation that shows it. The coverage column names the test or
the sign-off row that now holds each case.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At a loop delay of half a period the mapped loop gives 0, 0.207, 1, 0, -1 where the
       prototype gives 0, 0, 1, 0, -1. The residue at n = 1 turns the NTF into
       (1 + z^-2)/(1 - p1 z^-1 - p1 z^-3) and costs about 5 dB of SQNR in band.
     - serious
     - A direct path from the retimed bit into gm_sum with weight -p1, computed with the DAC weights
       from the loop delay. It changes state at the loop delay, so it acts at n = 1 only.
     - Coefficient tests (every sample from n = 1, a flipped sign of each weight fails);
       the sndr rows once the model is built.
   * - F2
     - With resistors and capacitors low at -40 C the resonance needs 1.35 to 1.41 of nominal
       capacitance, and with both high at 85 C 0.74 to 0.77. A bank of 0.78 to 1.31 leaves the
       notch 1 to 8% off. The three sign-off corners pair the spreads so that this is never seen.
     - serious
     - An 8-bit bank spanning 0.70 to 1.45 of nominal in 0.3% steps.
     - The notch bench at the crossed corners, run outside CI.
   * - F3
     - Uncascoded loads give Q0 near 25, and an undegenerated Q-enhancement pair tracks the
       resonator gm so poorly that no single code gives Q of 100 at ff_hot without oscillating at
       ss_cold.
     - serious
     - Cascoded PMOS loads in gm_in, gf and gr, a Q-enhancement pair degenerated with res_high_po,
       a tuning switch time constant of 8 ps or less, and one QEN code for every corner.
     - The ring row at every corner, and the Q that the notch bench prints.
   * - F4
     - A resonator whose enhancement exceeds its loss by 5% settles on a limit cycle of about
       141 mV. A 300 mV kick decays onto it and reads +6.6 dB. The AC peak width has the same
       value for poles on either side of the axis.
     - serious
     - The ring bench kicks V2 by 10 mV at most and follows the envelope for at least 200
       resonance periods. Q is taken from the AC phase slope, whose sign shows the damping.
     - The ring row, the decay measurement tests (a kick over 10 mV fails), and the planted
       Q-enhancement fault.
   * - F5
     - One tail with the degeneration resistor in each source leg drops 0.13 V, which leaves the
       gm_in tail at 0.08 V at ss_cold.
     - moderate
     - Split tails with the resistor between the sources.
     - The tail margin that the im3 bench prints at every corner.
   * - F6
     - At 150 mV per normalised unit, a comparator at the specification's 8 mV offset sigma gives
       runs of 10 at a 3-sigma offset.
     - moderate
     - At least 240 mV per unit at the comparator input (264 mV is used), with the offset of
       gm_sum counted in the sigma.
     - The offset row, and one modulator run at typical with a fixed mismatch seed.
   * - F7
     - The flop's clock-to-output delay puts the DAC edge near 0.65 T at ss_cold, outside the
       0.55 T to 0.6 T first planned.
     - moderate
     - A delay range of 0.55 T to 0.65 T. With the direct path, coefficients for 0.58 T keep
       the NTF poles within radius 0.49 from 0.52 T to 0.70 T (`make coeffs`).
     - The loop delay that the modulator bench prints at every corner.
   * - F8
     - The SQNR was budgeted from one tone. Across the band the loop with the residue gives 47.9
       to 57 dB at -6 dBFS, and Q of 100 costs 2.4 dB more.
     - serious
     - The direct path of F1, Q of 200 or more, and SNDR judged at five tones.
     - The sndr rows, once the model is built.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - gf and gr see up to 200 mV peak differential, but the notch is judged by AC analysis and
       the model holds only the cubic term of gm_in. A resonator gm that compresses by 5% at that
       swing would move the notch about 0.65 MHz in operation while every row still passed.
     - serious
     - Headroom for 100 mV of swing on each gate is kept in the resonator transconductors at
       ss_cold, and their large-signal gm is measured at 200 mV.
     - The compress row of the project's own configuration at every corner. The model's use of
       the measured curve stands on the pending list until the model is built.

Review of the first landing
---------------------------

The whole modulator on schematics was read as netlists and waveforms at tt, ss_cold and ff_hot.
Each case below was shown by the run named in it, and is covered by the run or row in its last
column.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L0
     - The modulator bench's circuit at tt, run for 2248 cycles with a -6 dBFS tone at
       50.146484375 MHz, gives about 40 dB of SNDR in the 1 MHz band, where the ideal loop gives
       48.5 dB on the same record. The tone itself is right, so tone_tt passes, and the notch
       bench's AC trim reads -0.06%.
     - serious
     - Each element on V1 and V2 was measured at working swing: the admittance of the DAC
       outputs, the tuning bank, the gm_sum inputs, the gr and gm_in outputs and the CMFB sense
       pairs moves by at most 0.5 uS from 10 to 200 mV peak differential, against 471 uS of node
       susceptance. Three causes were found and fixed. The DAC's two switch drivers took b through
       one and two gate delays, so a period with an edge carried 1% of the DAC current more than
       one without; both drivers now take b and its complement from two retiming flops. The bank
       nodes behind off switches rose with the resonator at power-up and held the notch about 1%
       high in a transient; the tuning code is now written after the nodes settle. gf and gr
       compressed (L1). The long record at tt still falls short of the aim, and the case stays
       open on the pending list.
     - `make spectrum` at tt, ss_cold and ff_hot, recorded in the README; the compress row.
   * - L1
     - gm_res loses 2.44, 2.73 and 2.46% of its gm at 200 mV peak differential (tt, ss_cold,
       ff_hot), against the project's 0.5%.
     - serious
     - More tail current with more degeneration at the same Gm.
     - The compress row at every corner, which also prints the drop at 100 mV.
   * - L2
     - IM3 of gm_in reads -47.3 dBc at all three corners, because tail current and Gm both
       follow 1/R of res_high_po and the ratio of signal to tail current is the same everywhere.
     - moderate
     - More tail current in gm_in at the same Gm.
     - The im3 row and the im3 stretch row.
   * - L3
     - At ff_hot the V2 common mode sits 43 mV from its target against 50 mV, and the V1 CMFB
       loop has 58.6 degrees of margin against 55.
     - moderate
     - Margin to 35 mV and 60 degrees.
     - The cm_error and cmfb_pm rows at every corner.
   * - L4
     - The offset row holds the StrongARM, SR latch and flop alone. gm_sum adds about 5.6 mV at
       the comparator input, from a 20-sample run outside sign-off, and no row sees the chain.
     - moderate
     - A row on gm_sum with the comparator, referred to the comparator input, 30 samples, and
       input pairs of 2.7 times the gate area.
     - The chain_offset row.
   * - L5
     - The reference current flows into iref while vdd is still 0 V, because its controlled
       source does not follow the supply, so bias start-up is not shown from zero.
     - minor
     - The reference voltage of the benches follows vdd from zero.
     - Every modulator row, whose bench starts from zero supply.

Review of the drawn core and the model
--------------------------------------

The second and third landings were read as netlists, layout, extraction and waveforms, with long
transistor records at input phases that the project had not run, single blocks replaced by ideal
ones in copies of the deck, and the DAC alone driven by the loop's own bits. D1 to D8 are entered
here with the fixes that followed them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Four 2048-bit records of the whole modulator (extracted resonator, -6 dBFS) give 46.1, 45.4
       and 45.7 dB in the 1 MHz band at ss_cold, tt and ff_hot, against 52.4, 54.4 and 52.7 dB
       for the model without its noise. The switch-driver supply vh of the DAC is a 100 kohm node
       that droops with the recent transition density, so the charge of each period depends on
       bits far in the past. The DAC alone, driven by the loop's bits, leaves 1.1% rms of its
       charge after every linear term over eight periods and every transition term over seven,
       and dac_isi cannot see it.
     - serious
     - vh held by a replica-biased PMOS shunt follower at 80 uA, which recovers from a driver
       edge within a period (design note Supply of the DAC's switch drivers).
     - The dac_error row at every corner, at most -70 dB (-95.9, -97.3 and -81.5 dB at tt,
       ss_cold and ff_hot, against -53.9 dB at tt as first drawn), and `make spectrum`, whose
       means over four phases lie within 1.03 dB of the model at every corner (README, section
       Long records).
   * - D2
     - The spectrum routine fitted the tone on the unwindowed record, so 2048-bit segments of a
       long record read 3.4 to 5.7 dB below the whole record, its band held 1.07 MHz, and one
       record at one phase, with the model run with its noise, cannot hold the transistors to the
       model within 2 dB.
     - serious
     - The tone fitted under Hann weights, with the noise that the fit takes along the tone added
       back, exactly 1 MHz of band, four input phases a corner averaged as noise power, and the
       model without its noise in that comparison.
     - tests/test_inband.py, whose 2048-bit segments of four 65536-bit model records agree with
       the whole records within 0.5 dB (-0.10 dB, where the former routine reads 3.15 dB low),
       and `make spectrum`.
   * - D3
     - benches/cmfb.sp wired both banks to code 89 and QEN 6 at every corner and built the
       resonator from its schematic leaves, so its margins (75.7 and 73.3 degrees at ss_cold,
       60.4 and 60.0 at ff_hot) described a circuit that exists only at tt. At each corner's own
       code the schematic gives 69.7 and 70.9 degrees at ss_cold and 70.3 and 63.5 at ff_hot.
     - moderate
     - cmfb is a command bench that trims first, opens the V1 loop at gm_in's sense wires and the
       V2 loop in a copy of the extraction split at the gf load gates, loads the nodes with the
       DAC, gm_sum and the StrongARM, and holds the DAC at the loop's mean state with both switches
       of each pair on. A held bit left 35 to 45 mV of differential offset on the nodes and gave the
       V2 loop a right-half-plane pole at ss_cold (design note Common-mode loops on the extraction).
     - The cmfb_pm row at every corner: 75.2 and 68.8 degrees at tt, 75.8 and 71.6 at ss_cold,
       74.8 and 66.2 at ff_hot on the extraction; tests/test_cmfb.py and the encirclement, unity
       crossing and settling tests in tests/test_measure.py.
   * - D4
     - The pending reason for ss, 1.71 V, -40 C with low passives gave 35 and 53 degrees read at
       code 89, where the trim picks code 240, and its settled common-mode step was run at QEN 9
       and code 97.
     - moderate
     - The crossing rerun at its own code and QEN 6 and judged by the encirclement count and a
       closed-loop common-mode step. V1 keeps 77.7 degrees. The opened V2 loop keeps one
       right-half-plane pole from the common-mode transconductance of the gm_res tails, and its
       Nyquist plot encircles -1 once counter-clockwise, so the closed loop is stable; a 5 uA step
       a side settles in 19.3 ns with 0.87% overshoot (design note Common-mode loops at ss, -40 C
       with low passives). Ten mismatch samples of the ring bench there give five that grow, traced
       to the mirror ratios of the gm_res bias (design note Damping at the crossed corners).
     - `make crossed`, recorded in the README; crossed_corners on the pending list.
   * - D5
     - gm_res brought its lanes out in alphabetical order (8.1 fF from input to output, 11.8 fF
       between the inputs, 20.4 fF between the outputs), the top channel gave V1p and V1n 4.2 and
       20.2 fF to vdd and V2p and V2n 35.1 and 7.2 fF, the pairs were interleaved ABAB with a ring
       round each finger, and each bank put all its p units left of all its n units.
     - moderate
     - Lanes mirrored with shields on both sides of every input and output, the top channel
       ordered vss, v1p, vdd, v1n, vss, v2p, vdd, v2n, vss, tails and input pair ABBA in shared
       guard rings with the end dummies inside (the pair in 16 fingers a side so that its parts are
       equal), each bank's bits interleaved p and n about its centre, and the V2 capacitors moved
       into the empty corner.
     - layout/symmetry.py, run by `make core`, which fails the build on a p/n difference of 1 fF or
       more (-0.71 fF on V1, -0.99 fF on V2, every bank half within 0.04 fF), with its tests in
       tests/test_symmetry.py; DRC, LVS and the ring row of signoff/resonator.toml.
   * - D6
     - The planted fault that ties gm_res's input end dummies to their drains was caught partly
       because the extraction gave the shorted dummy the whole cascode node's diffusion, 25 to
       31 fF that are not in the drawing.
     - moderate
     - On the symmetric drawing the fault escapes the ring row at every corner, as extracted and
       with the shorted dummies' junctions zeroed (29.4 to 39.5 dB). It stays in tests/faults as a
       listed miss, and signoff/resonator.toml plants instead each input's guard tracks tied to
       the cascode node it drives (21.8 fF from input to cascode node against 3.05 fF), which LVS
       cannot see (design note Planted layout fault no longer caught by the ring row).
     - The faults check of signoff/resonator.toml (ring row: decay -37.55, -37.78 and -36.16 dB
       at tt, ss_cold and ff_hot with the fault, commit fa4e766).
   * - D7
     - The kit's flop, clock buffer and inverter were simulated with zero junction areas, so the
       loop delay and the model's bit delay left out 50 to 65 ps at ss_cold. The comparator
       benches held their input common mode at 1.2 V, where the loop puts 1.11 V at ss_cold. The
       README's results came after the ports, start-up, coefficients and model sections.
     - minor
     - `make netlists` writes copies of the three kit cells with the junction areas of the
       project's own devices (W times 0.29 um), which every bench simulates; the clock edge to
       the bit grows by 32.9 ps at tt and 56.2 ps at ss_cold (design note Junction areas of the
       kit cells). The comparator and offset decks and the characterisation take the input
       common mode from gm_sum biased as in the loop, 1.197, 1.110 and 1.288 V at tt, ss_cold and
       ff_hot (design note Comparator input common mode). The README opens with the
       design, the block diagram and the results.
     - tests/test_kit_cells.py; the resolve, offset and chain_offset rows, which print the
       common mode they used (input_cm_v); the modulator bench's loop_delay_t.
   * - D8
     - The documents omitted that a held tuning code loses the notch over temperature, that small
       inputs lock the bit, the tone rows' input level, and bit's load.
     - minor
     - Stated in the datasheet and the README.
     - ridbp/datasheet.py.
