.. ----------------------------------------------------------------------------
.. design_review.rst  review findings and the runs that cover them
.. ----------------------------------------------------------------------------

Design review
=============

1. Findings on the plan
-----------------------

The plan was reviewed against the specification and the locked limits before any circuit existed, by hand analysis of lumped networks. Each finding below was fixed in the plan and is covered by a test or a run of this project, as the table shows.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 4.5 mA at 0.1-0.2 mA/um gives only 20-36 mS in M1, so gm Ls / Cgs is 14 ohm and the high-band S11 reaches -7.6 dB.
     - Blocks s11_high and nf_low
     - M1 of 280 um near 20 uA/um, gm 55-65 mS, with its Cgs and Miller share counted in the gate-source total.
     - The rf bench prints gm1_ms, gm_over_id1, id1_ma and vds1_v at every corner and sample (tt: 63.6 mS, 10.4 /V, 6.10 mA).
   * - R2
     - Centred on the quartic's roots, the pad and DC block pull the high-band S11 minimum 8.6-10.9% up, out of the trim range.
     - Blocks trim_high and model_high
     - 10 pF DC block; nominal values centred on the whole lumped network, including pad and coil losses.
     - The rf bench's untrimmed errors at code 8 (untrimmed_low and untrimmed_high rows). The model refines each quartic root on the whole lumped network, and the model bench holds it to the transistors' minima at every corner (model_low and model_high rows). At tt the quartic's high root lies 11% below the transistors' minimum and the refined figure 0.01% from it.
   * - R3
     - The secondary's loss is reflected as 35-40 ohm at 2.45 GHz, so the noise figure binds at the 2.50 GHz band edge, 4.8-5.0 dB at ss_hot.
     - Margin on nf_low
     - Losses restated per band, noise figure budgeted at the band edges, gm raised, Lg kept at 3-3.5 nH, trim_sec MSB at 12 ohm or less.
     - The nf_low and nf_high rows take the worst noise figure over each whole band at every corner (worst 3.79 dB at ss_hot).
   * - R4
     - Switching BAND moves the 5.25 GHz minimum by 1.8-6.5%, so a trim with one sweep state leaves a band trimmed in the wrong state.
     - Blocks trim_high and model_high
     - Each band is swept, trimmed and judged in its own band state.
     - The rf bench sweeps the low window with BAND = 1 and the high window with BAND = 0, in the trim search and in every after-trim figure; tests/test_trim.py checks that each band is trimmed with its own bank.
   * - R5
     - At ff_cold and at the code extremes the minima leave a band-wide window, so the search aborts or extrapolates a false minimum.
     - Blocks every rf row at ff_cold and ss_hot
     - Windows of 2.15-2.85 GHz and 4.6-6.1 GHz at 0.2% steps or finer; a minimum on a window edge is passed over; truncated or garbled sweeps and unreachable centres fail.
     - tests/test_trim.py (edges, truncation, garbled files, unreachable centres, unequal sweeps in both orders) and the trim rows at four corners with ten mismatch samples.
   * - R6
     - Supply ripple reaches RF_OUT through LL and is lifted by the tank; damping in series with the decap leaves only 21 dB at ss_hot.
     - Margin on supply_low
     - At least 100 pF with at most 0.5 ohm in series, and the damping in a separate R-C leg.
     - The supply_low and supply_high rows at every corner (worst 36.1 dB) and the stability bench down to 0.1 GHz, which sees the feed resonance.
   * - R7
     - An M2 as wide as M1 puts 186 fF on the output and detunes the tank to 4.4 GHz; an M2 sized for density alone leaves Vds1 near 0.2 V at ss_cold.
     - Margin on gain_high and headroom
     - LL of 2.7-3.0 nH, an output-node budget, M2 of about 100 um with its gate on VDD, Vds1 of 0.3 V or more at ss_cold.
     - The rf bench prints vds1_v at every corner (least 0.354 V at ss_hot), and gain_high at every corner.

2. Findings of the second review
--------------------------------

A second reading of the plan and the specification gave two more cases. Both held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A bench that trims again at each corner's temperature and supply hides the drift of a part whose codes were set once at test. A 2% drift after trim would pass every row.
     - Hides misses of trim_low, trim_high, S11 and noise rows
     - The rf bench runs the trim search at 1.2 V and 27 C, with the corner's process and the sample's mismatch, and holds those codes for every after-trim figure at the corner's own supply and temperature.
     - The trim and after-trim rows of the rf bench. The case is real: trim_high reads up to 2.18% at ss_cold and is listed in the pending file.
   * - S2
     - The rows that the specification requires on the extracted core are judged on the schematic, because the only configuration is of kind models.
     - Hides extraction losses in S11, gain, noise and supply rows
     - A configuration of kind analog for the drawn duet_core, with DRC and LVS, in which the rf bench simulates the extracted core inside duet_lna against the same rows at every corner.
     - Not built yet: the core is not drawn. Listed in the pending file as analog_configuration.

3. Findings on the revision after the first circuit
---------------------------------------------------

The revision (a bias that holds gm, the drawn core, sign-off on its extraction, crossings and faults) was reviewed by hand calculation with the first circuit's measured figures. Each finding below changed the plan and is covered as the table shows.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At ss_cold a cascode gate driven from the bias leaves Vds1 at 0.17-0.22 V, and a replica with its own M2 copy but no amplifier leaves a 5-11% gm error.
     - Breaks the Vds1 or gm budget, costs trim_high margin
     - M2's gate stays on VDD. The bias is a replica loop: two copies of the cascode with M2 copies on VDD, and an error amplifier that sets the gm of one of M1's fingers. A supply-independent reference was tried and left -8.7% at ss_cold (Design failures, section 7).
     - The rf bench prints gm1_drift_pct, drift_low_pct, drift_high_pct and vds1_v at every corner and mismatch sample, measured at the core's ports. On the extraction gm moves -6.6% (ss_hot) to +3.5% (ff_cold) from the trim point, the minima at most 0.80%, and Vds1 is 0.319 V at ss_cold. The bias_loop and bias_states rows hold the loop's phase margin (67.5 degrees or more) and its single state at every corner and sample.
   * - V2
     - Extraction moves M1's gate capacitance, so both S11 minima move while a model fed from schematic simulations stays put.
     - Threatens model_high and the trim range
     - The match is re-centred on the extracted core with C2, Lg and Ls, outside the core, rather than with much more gate-source capacitance, which flattens the 5.25 GHz dip. The fixed gate-source MIM grew only from 20 to 56 fF, for trim range at the crossings. The model takes the core's port admittances from block simulations of whichever netlist signoff supplies, which is the extraction.
     - The schematic-against-extracted table in section 2 (Results) of the README. The first drawn core put the 5.25 GHz minimum 9.8% high, and Lg, Ls and C2 were re-centred on the extraction (Design failures, section 9). The model_low and model_high rows run on the extracted core at every corner.
   * - V3
     - The rf bench read M1's gm through a device probe, which fails on the extracted core and voids every rf run.
     - Blocks every rf row once the core is drawn
     - gm1, Id1 and Vds1 are measured at ports: the current in the top-level Ls, its small-signal part over v(gate) - v(src) at 10 MHz, and the drain node found by name in either netlist.
     - tests/test_rf_bench.py (port readings, node names of both netlists) and the rf rows passing on the extracted core at every corner.
   * - V4
     - Swapping two bits of a trim bank only reorders the codes, so the search reaches the same capacitances and every row holds.
     - A planted fault that is never caught
     - Circuit faults are slips that no trim absorbs, aimed at short benches without mismatch samples.
     - tests/faults/dc_block_decimal.patch, a DC block sized a decimal place too small, caught by the function_tt row. tests/faults/swapped_windings.patch, the transformer's windings swapped, moves both of the model's matched frequencies (5.11 to 5.89 GHz at tt and mid-scale codes for the high one, extracted core); the trim search then ends out of range, and the fault is caught by the nf_low_budget_tt row, one rf run at tt (4.53 dB against 3.5 dB). It was aimed at the trim_low row with its 40 mismatch runs until the gain-step revision, when that alone took 22 minutes of CI. The layout fault tests/faults/open_bank_unit.patch is caught by LVS.
   * - V5
     - 44 rf runs, a fault on a trim row and an extracted core could take CI to 25-37 minutes on 8 cores.
     - Costs the 30-minute aim
     - Faults on short benches, and the rf bench timed on the extracted core.
     - Measured in a run of .ci/run on a clean clone at b4d0851 on 8 cores: 24.7 minutes in all, of which the spec check of signoff/duet.toml took 18 minutes (55 rf runs of about 60 to 110 s each on the extracted core with both gain states), its four circuit faults 4.4 minutes, and signoff/duet_core.toml ran beside it (6 minutes for its function rows). Three circuit faults are on one-run rows at tt (function_tt, nf_low_budget_tt, powerdown_current_tt) and one on the gain step's row at the five corners; the layout fault is on LVS. Before the gain-step revision the figures were 20 s an rf run and 16 minutes at six jobs.

4. Findings on the revision for independent banks
-------------------------------------------------

The revision that makes the banks act independently was reviewed by hand calculation with the last sign-off's figures and by driving the committed trim search from a straight-line model of the banks. The findings on the search and the noise budget are covered as the table shows. The findings on the power-down and gain-step modes (W1, W2 and W5) are covered in section 5, with the modes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W3
     - The search re-trimmed each bank over its whole range, so parts anywhere in codes 2 to 13 took 4 to 22 sweeps with own-to-other ratios of 2.2 and 2.35, and up to 28 with ratios of 1.5.
     - Breaks the budget of 16 sweeps a part whatever the stagger
     - Each bank trim steps to the code that its measured shift per code predicts, and after the first round both minima are fitted as planes in both codes and the pair they predict best is swept (Design failures, section 13).
     - tests/test_trim.py drives the search over 169 parts on three sets of linear bank sensitivities and counts sweeps. The trim_sweeps row (at most 16) runs the search on the extracted core at five corners with ten mismatch samples each.
   * - W4
     - A stagger that costs 0.8-1.4 dB over 2.40-2.50 GHz takes the worst noise figure from 3.15 dB to 3.95-4.55 dB.
     - Breaks a 4.0 dB budget over most of the recommended region
     - The weakest stagger that reaches a ratio of 1.5 is sought on the model first, with its noise figure predicted before the circuit changes (Tuning study, section 2). The budget is 4.3 dB at every corner and 3.5 dB at tt over 2.40-2.50 GHz, and 4.5 dB over 5.15-5.35 GHz.
     - The nf_low_budget, nf_low_budget_tt and nf_high_budget rows on the rf bench's figures at every corner.

The reading notes of the same review are listed below with what was done.

- The trim map showed the two centre contours nearly parallel, and the datasheet said that the gate-source bank acts mainly on the 5.25 GHz match when it did not. The match was staggered (Tuning study), the ratio_low and ratio_high rows hold it at every corner, and the datasheet's trim section now states the sensitivities from the model bench's figures.
- The 'tool:' row is true: the extraction gives rfmode = 1 to plain nMOS whose gates share a net with an RF device. It still does, but with the cascode of the gain step the function bench no longer stops at ss_hot (section 5).
- `make` was silent for minutes. It now names each bench as it starts and gives its time as it ends, and the two-tone bench uses an 8 ps step and a window that opens at 6 ns (Records, section 3 gives the longer record).
- K falls below 1 above 20 GHz at the cold corners in the 5.25 GHz band state. This is covered by the stability row up to 50 GHz of section 5.
- Benches imported benches. The shared code is in duet/ (blocks, testfloor, tables), and no bench imports another.
- The layout's two-row channel gave vss and vdd two track slots each. Each net now has one (Design failures, section 11).

5. Findings on the power-down and gain-step modes
-------------------------------------------------

The modes were reviewed with the banks of section 4 (W1, W2 and W5 of the same review). Each finding is covered as the table shows. The figures named here are from the sign-off run that the datasheet quotes, on the extracted core, unless the schematic is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A steering device added beside M2 raises mid's admittance about fourfold, drops M1's Miller capacitance and moves the 2.45 GHz minimum 1.4-2.0%, and lifts M1's current 5-6.5% through its drain voltage.
     - Breaks the low-gain trim rows and the core-current budget
     - M2 is five cells on mid in both states, two fixed and three paired with twins on VDD whose gates swap with GAIN. Budgets: each minimum moves at most 0.3% and M1's current at most 1% between states.
     - The rows lowgain_move_low, lowgain_move_high (ten samples at five corners) and lowgain_id1_change on the rf bench. M1's current moves 0.04%. The minima still move, by a mechanism the finding did not count (Design failures, section 19), and both move rows stay open.
   * - W2
     - The damping leg's 3800 um of thin-oxide MOS stays across the supply with EN = 0 and leaks 1.5-3 uA at tt and up to 10 uA at ff_cold.
     - Breaks a 1 uA power-down budget
     - Budgets of 5 uA at tt and 20 uA at every corner, with a leakage count that names each path (datasheet, section 11).
     - The rows powerdown_current_tt and powerdown_current on the powerdown bench, from a transient. The off current is 1.84 uA at tt and 6.57 uA at ff_cold, and the damping leg is 98% of it (leakage count on the schematic).
   * - W5
     - The least high-gain gain over 2.40-2.50 GHz is about 20.5 dB at ss_hot, so a 12 dB step leaves 8.5 dB against the gain row of 10 dB.
     - Breaks the gain row in low gain
     - A step of 8 to 10 dB in both bands, with the low-gain gain at least 10 dB at every corner.
     - The rows gain_step_low, gain_step_high, lowgain_gain_low and lowgain_gain_high on the rf bench at every corner.

The reading notes of this revision are listed below with what was done.

- The K dip above 20 GHz was traced on the last landing's extraction to 34.7 fF from out to mid, most of it inside M2's cells, which the schematic lacks. With the segmented cascode and each gate line on its own MIM, the stability_k_50 and stability_delta_50 rows (0.1 to 50 GHz, both gain and band states, codes 0, 8 and 15) hold at every corner.
- An RF cell that is off (the steered twins in either state) made ngspice take about four times the time steps, and the function bench timed out at ss_cold. The steered cells are drawn as RF cells but extracted and simulated without the RF model (Design failures, section 24).
- The planted faults of the modes are a start-up source left on with EN low (caught by powerdown_current_tt) and the two steered gate lines on one phase (caught by gain_step_low).

6. Findings after sign-off
--------------------------

The findings below were made on the signed-off core: P1 with the control pins driven as the datasheet allows, P2 on the datasheet's stability figures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Pins driven through 30-100 ohm: 5.68 dB at 5.25 GHz (ss_hot), minimum 15% off after trim.
     - Breaks nf_high, trim_high
     - 5 kohm rppd in each bank switch's gate, match restaggered.
     - Rows pins_* at 30 and 100 ohm, every corner.
   * - P2
     - K and abs(D) quoted without naming their two-port (pad and mixer load inside).
     - Misleads on margin; no row missed
     - Datasheet sections 4, 9, 11.2 and README name it.
     - Stability rows, unchanged.
