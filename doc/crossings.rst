.. ----------------------------------------------------------------------------
.. crossings.rst  block benches where the corner ranges cross
.. ----------------------------------------------------------------------------

Crossings
=========

1. Crossing corners
-------------------

CI judges Duet at four corners, each of which moves process, supply, temperature and passives together. The crossings take the same ranges (ss to ff, 1.08 to 1.32 V, -40 to 85 C, MIM and rppd from bcs to wcs) in the combinations that CI leaves out. Each block bench (startup, power, function, stability, and the bias loop's bias_loop and bias_states) and the rf bench, with its production trim search at 1.2 V and 27 C, runs once at every crossing, without mismatch samples. The crossings are defined in ``benches/crossings.toml``, which includes ``signoff/duet.toml`` and adds one corner for each, so CI never runs them. One crossing, x_ss_cap_bcs, is a corner of ``signoff/duet.toml`` itself (section 4) and is inherited from there.

The crossings are listed in the table below. HBTs are not used in the design, and the hbt corner follows res and cap.

==============  =======  =====  ======  ==========  ==========================================
Crossing        Process  VDD    Temp.   res, cap    Case
==============  =======  =====  ======  ==========  ==========================================
x_ss_cold_typ   ss       1.08   -40 C   typical     slow transistors at the cold, low corner
x_ff_hot_lowv   ff       1.08   85 C    bcs         fast transistors, hot, at the low supply
x_ff_hot_highv  ff       1.32   85 C    bcs         fast transistors at the largest current
x_ss_cap_bcs    ss       1.08   -40 C   bcs         MIM and rppd against slow transistors
x_ff_cap_wcs    ff       1.32   85 C    wcs         MIM and rppd against fast transistors
==============  =======  =====  ======  ==========  ==========================================

Two crossings leave the passive corner open, and the harder one was chosen. At x_ff_hot_highv, bcs gives the least rppd resistance and so the largest bias current. At x_ff_hot_lowv, the rf and startup benches were run at bcs, typical and wcs before the choice. bcs drew 7.59 mA against 6.78 and 6.13 mA, moved gm1 7.6% from the trim point against 7.3 and 7.2%, and left 1.01% of trimmed error in the high band against 0.06 and 0.30%, so bcs was used.

2. Run
------

The figures of section 3 come from the commands below, on the extracted layout of duet_core inside the schematic top cell, with no mismatch samples. The bias_loop bench wires the schematic blocks itself to open the loop, so its phase margin is a schematic figure. The run takes 13 minutes on two cores.

::

   make crossings        # signoff sim benches/crossings.toml startup power function
                         #   stability bias_loop bias_states rf --corner NAME
                         #   --samples 0 -j 2
                         #   --out build/crossings/NAME, for each crossing
   make crossings-doc    # rewrites section 3 of this file from the logs

Each crossing's output is kept in ``build/crossings/NAME.log``, and ``benches/crossings.py`` collects it into ``build/crossings/summary.txt`` with every printed figure and the verdict of every row that signoff judged. The target fails only when a bench printed no figures. A row that signoff finds missed is reported but does not stop the run.

Note that ``--corner`` replaces the corners of every row. The power and function_tt rows, which the specification gives at tt alone, are therefore judged at every crossing. The trim_low and trim_high rows carry mismatch samples and are left out by ``--samples 0``, so only their figures (trim_err_low_pct, trim_err_high_pct) are printed. The rf bench prints M1's gm at the trim point (trim_gm1_ms, at the same process and passives and the trimmed codes, at 1.2 V and 27 C) and its drift to the crossing's own supply and temperature (gm1_drift_pct). gm, drain current and Vds are taken at the core's ports, since the extraction renumbers M1's fingers.

3. Figures
----------

Section 3 is written by ``benches/crossings.py`` (``make crossings-doc``) between the two comment lines that mark it, and is replaced whole on every regeneration.

.. begin of the part written by benches/crossings.py

The main figures of every crossing are given in the table below.

====================================  ====  =============  =============  ==============  ============  ============
Figure                                Unit  x_ss_cold_typ  x_ff_hot_lowv  x_ff_hot_highv  x_ss_cap_bcs  x_ff_cap_wcs
====================================  ====  =============  =============  ==============  ============  ============
core current after both ramps, least  mA    5.27           7.06           7.29            5.97          5.75
start-up time, longer ramp            us    1.25           0.941          0.905           1.09          1.33
supply power                          mW    6.23           8.32           10.6            7.05          8.35
transient gain, least                 dB    22.2           22.5           23.3            22.8          20.7
Rollett K, 2.45 GHz state, least            3.27           3.11           3.10            3.10          3.45
Rollett K, 5.25 GHz state, least            2.58           3.11           3.10            2.48          3.45
bias loop phase margin                deg   72.6           70.2           63.8            71.3          68.6
bias loop equilibria                        1              1              1               1             1
M1 gm                                 mS    57.0           59.1           61.5            61.3          52.4
M1 gm at the trim point               mS    57.5           62.5           62.5            62.0          53.3
M1 gm from the trim point             %     -0.835         -5.41          -1.65           -1.17         -1.73
M1 drain current                      mA    5.26           7.06           7.29            5.97          5.75
M1 drain-source voltage               V     0.306          0.402          0.618           0.291         0.652
secondary trim code                         7              13             13              12            5
gate-source trim code                       7              6              6               9             1
S11 minimum from 2.45 GHz after trim  %     0.0261         0.00768        0.182           0.545         0.526
S11 minimum from 5.25 GHz after trim  %     0.227          0.724          0.0449          0.485         0.00372
S11, 2.40-2.50 GHz, worst             dB    -21.1          -19.1          -18.4           -18.6         -18.1
S11, 5.15-5.35 GHz, worst             dB    -18.5          -17.1          -18.1           -18.7         -16.7
gain, 2.40-2.50 GHz, least            dB    22.4           21.7           22.5            21.9          22.1
gain, 5.15-5.35 GHz, least            dB    27.8           27.6           28.0            27.9          27.8
noise figure, 2.40-2.50 GHz, worst    dB    2.09           3.13           3.06            2.19          3.15
noise figure, 5.15-5.35 GHz, worst    dB    2.43           3.17           3.09            2.40          3.11
====================================  ====  =============  =============  ==============  ============  ============

The start-up bench gives the figures below for each supply ramp.

==========================  ====  =============  =============  ==============  ============  ============
Figure                      Unit  x_ss_cold_typ  x_ff_hot_lowv  x_ff_hot_highv  x_ss_cap_bcs  x_ff_cap_wcs
==========================  ====  =============  =============  ==============  ============  ============
core current, 10 ns ramp    mA    5.27           7.06           7.29            5.97          5.75
start-up time, 10 ns ramp   us    1.25           0.941          0.905           1.03          1.33
core current, 100 us ramp   mA    5.27           7.06           7.29            5.97          5.75
start-up time, 100 us ramp  us    0              0              0               1.09          0
==========================  ====  =============  =============  ==============  ============  ============

The rows that signoff judged and did not find met are listed below.

- power at x_ff_hot_highv: missed, 10.5717 mW (at most 10)

The benches that printed no figures are listed below.

- none

.. end of the part written by benches/crossings.py

4. Cases that break a row or a budget
-------------------------------------

The cases below were read from section 3 of the present run against the rows of the locked limits and the budgets of the plan (core current at most 7.5 mA at every corner and crossing, gm1 within 8% of the trim point, Vds1 at least 0.3 V, start-up within 2 us of the supply at 90% on the fast ramp). This list is written by hand and must be revised after each regeneration.

- Vds1 at least 0.3 V: 0.291 V at x_ss_cap_bcs. The row that the budget protects is met there (S11, gain, noise figure and trimmed errors above), so the case is listed and not mended.
- power (at most 10 mW, a typical-only row judged here by ``--corner``): 10.6 mW at x_ff_hot_highv. The specification gives supply power at the typical corner only, so this is not a miss of the row. The core current there is 7.29 mA, within the 7.5 mA budget.

Every other row that signoff judged was met, and no crossing breaks the gm, core current or start-up budgets (gm moves at most -5.4%, at x_ff_hot_lowv; the most current is 7.29 mA; the longest fast-ramp start-up is 1.33 us). The bias loop keeps one state and at least 63.8 degrees of phase margin (schematic) at every crossing.

An earlier run, before the bias was replaced and the gate-source MIM raised, broke more: the core current reached 9.61 mA at x_ff_hot_highv, gm1 moved -16.9% at x_ss_cold_typ, trim_err_high_pct reached 2.29% there, and with the first drawn core the trim search failed at x_ss_cap_bcs (Design failures, sections 7 and 10). The x_ss_cap_bcs case is kept in ``signoff/duet.toml`` as a project corner, with its own trim rows over ten mismatch samples, so every row without a corners list of its own is judged there in CI. Its trim rows first missed in 2 of the 10 samples, where the search ran out of gate-source range. The trim search now steps the secondary bank when the gate-source bank runs out, and all ten samples trim to within 0.99% (Design failures, section 11).
