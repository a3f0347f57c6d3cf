.. ----------------------------------------------------------------------------
.. tuning.rst  stagger study of the input match
.. ----------------------------------------------------------------------------

Tuning study
============

1. Design
---------

Each trim bank must move its own band's S11 minimum at least 1.5 times as far per code as the other band's: the secondary bank for 2.45 GHz and the gate-source bank for 5.25 GHz. This holds when the two resonators of the match are staggered. The gate loop is the DC block, Lg + Ls and the gate-source total in series, and the secondary is L2 with C2 and its bank. On the signed-off core both sat near 3.1 GHz, and one secondary code moved the 5.25 GHz minimum almost as far as one gate-source code (ratio 1.13 at tt, 0.94 at ff_cold).

The DC block sits in series with the gate loop, so a smaller DC block tunes the gate loop up without any change to M1 or the coils. The built match uses 2.2 pF. Ls stays 0.6 nH, L2 3 nH and k 0.6, and every coil keeps Q = 10. C2, the fixed gate-source MIM and both banks' units were then sized for range, with mid-scale in the middle of the corners' codes (Design failures, sections 14 to 16).

The ratios are taken by the model bench at mid-scale, one code either side of code 8, each band in its own band state. They are rows of the project's configuration at every corner (ratio_low and ratio_high), with the trimmed codes' margin (trim_code_margin, at least 2) and the search's sweeps (trim_sweeps, at most 16) at every corner and ten mismatch samples.

2. Candidates
-------------

The study uses the match model on block simulations of the extracted core. The tuning bench records the core's port matrices over both trim rows at each corner, and benches/tuning.py forms each candidate from them: a different Lg, DC block or C2 enters the model's network directly, the fixed MIM is added from gate to source, and a bank's units are scaled with their switches about the bank's own contribution. Each candidate except the present match is centred so that the corners' estimated codes lie about code 7.5 in both banks, with its own steps at tt set to 0.70% (secondary, 2.45 GHz) and 1.20% (gate-source, 5.25 GHz) a code. The production search is then driven from the model at each corner's own supply and temperature, and the noise figure and S11 are taken over each band at the codes it finds.

The candidates are compared in the table below. The steps are those at tt in percent of the band centre, in the order 2.45 GHz by secondary, 2.45 GHz by gate-source, 5.25 GHz by gate-source and 5.25 GHz by secondary. The ratios are the least over the corners (2.45 GHz band, then 5.25 GHz band), and the noise figure and S11 are the worst over the corners and each band. The code spans and sweeps are from the search at the corners' own conditions, not at the test floor's.

=====================  ========  =========  =========  =========================  ===========  =========  ========  ======  ===========  =============
Match                  DC block  Gate loop  Secondary  Steps at tt (%)            Ratios       sec codes  gs codes  Sweeps  NF (dB)      S11 (dB)
=====================  ========  =========  =========  =========================  ===========  =========  ========  ======  ===========  =============
present                10.0 pF   3.09 GHz   3.05 GHz   0.64 / 0.38 / 0.71 / 0.63  1.65 / 0.94  4-9        0-13      26      2.98 / 3.33  -18.5 / -16.3
block 5 pF             5.0 pF    3.19 GHz   3.01 GHz   0.70 / 0.43 / 1.20 / 0.69  1.62 / 1.49  3-10       5-15      26      3.14 / 3.70  -19.5 / -16.1
block 4 pF             4.0 pF    3.19 GHz   2.99 GHz   0.70 / 0.40 / 1.20 / 0.67  1.75 / 1.54  3-11       4-15      23      3.24 / 3.64  -18.9 / -15.5
block 3 pF             3.0 pF    3.19 GHz   2.96 GHz   0.70 / 0.35 / 1.20 / 0.65  1.97 / 1.62  3-12       5-13      21      3.33 / 3.90  -17.9 / -15.6
Lg 3.6 nH, block 5 pF  5.0 pF    3.12 GHz   2.96 GHz   0.70 / 0.27 / 1.20 / 0.78  2.57 / 1.36  4-12       5-15      18      3.23 / 4.04  -18.8 / -15.2
built                  2.2 pF    3.12 GHz   2.93 GHz   0.87 / 0.43 / 1.76 / 0.83  2.01 / 1.80  3-10       6-12      17      3.37 / 4.45  -18.7 / -14.1
=====================  ========  =========  =========  =========================  ===========  =========  ========  ======  ===========  =============

The table was written by ``python3 benches/tuning.py build/tuning`` from the networks of ``signoff sim benches/tuning.toml tuning --corner tt,ss_hot,ss_cold,ff_cold --samples 0`` on the extracted core of the last signed-off landing (commit 9b0dd18, 10 pF DC block, 3.46 um gate-source units), made on 2026-12-23. All figures in it are from the model. The built row is that core with the built match's values applied by the model (2.2 pF, C2 and the fixed MIM as built, gate-source units scaled 2.09 times and secondary units 1.25 times in area), not centred again. The x_ss_cap_bcs corner is missing, because its block simulation failed at one code pair of the rows (gm of -1.3 mS, an operating point that did not converge), and it was not run again.

The weakest stagger that reaches a ratio of 1.5 at every corner in the model is the 4 pF DC block (least 1.54 at ff_cold). It was not built, because the transistors need more gate-source range than its 4-bit bank gives: at the test floor's conditions the MIM corner alone spreads the gate-source codes over about ten codes (Design failures, section 16). Larger gate-source units give that range but pull the 2.45 GHz minimum too, which lowers ratio_low, and larger secondary units with the 2.2 pF DC block buy it back. A fifth gate-source bit was not needed.

A shorter primary (Lg 3.6 nH with more gate-source capacitance) raises the 2.45 GHz ratio but not the 5.25 GHz one at ff_cold, so it was not pursued. Less capacitance from gate to ground also helps both ratios in the model (30 fF less raised the ratio product at tt from 2.42 to 2.52), but the layout could remove only 3.3 fF of the gate's 68 fF to VSS, since about 52 fF of it lies inside M1's RF cells.

3. Built match
--------------

The study's candidates of section 2 were formed on the core whose bank switches were driven straight from their pins. Once each switch had a gate resistor of its own, the 5.25 GHz ratio at ff_cold fell to 1.39, and the primary, C2 and the fixed gate-source MIM were set again on the same model, from block simulations of the extracted core with those resistors (Design failures, section 29). The built values are given in the table below.

=============================  ======================  ======================
Element                        Signed-off core         Built
=============================  ======================  ======================
DC block                       10 pF (81.6 um)         2.2 pF (38.3 um)
C2, fixed part                 0.62 pF (20.3 um)       0.67 pF (21.16 um)
Fixed gate-source MIM          56 fF (3.68 x 10.1 um)  39 fF (3.68 x 7 um)
Gate-source unit and switch    18 fF, 11 um            38 fF, 23 um
Secondary unit and switch      27 fF, 8 um             34 fF, 10 um
Lg, Ls, L2, k                  4.1, 0.6, 3 nH, 0.6     3.9, 0.6, 3 nH, 0.6
=============================  ======================  ======================

The figures of the built match on the extracted core are in the datasheet (Duet dual-band LNA, sections 4 and 5), from the sign-off run that it names.
