.. ----------------------------------------------------------------------------
.. crossings.rst  block benches where the corner ranges cross
.. ----------------------------------------------------------------------------

Crossings
=========

1. Crossing corners
-------------------

CI judges Duet at four corners, each of which moves process, supply, temperature and passives together. The crossings take the same ranges (ss to ff, 1.08 to 1.32 V, -40 to 85 C, MIM and rppd from bcs to wcs) in the combinations that CI leaves out. Each block bench (startup, power, function, stability) and the rf bench, with its production trim search at 1.2 V and 27 C, runs once at every crossing, without mismatch samples. The crossings are defined in ``benches/crossings.toml``, which includes ``signoff/duet.toml`` and adds one corner for each, so CI never runs them.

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

The figures of section 3 come from the commands below, on the schematic of duet_core and with no mismatch samples. The run takes under a minute on two cores.

::

   make crossings        # signoff sim benches/crossings.toml startup power function
                         #   stability rf --corner NAME --samples 0 -j 2
                         #   --out build/crossings/NAME, for each crossing
   make crossings-doc    # rewrites section 3 of this file from the logs

Each crossing's output is kept in ``build/crossings/NAME.log``, and ``benches/crossings.py`` collects it into ``build/crossings/summary.txt`` with every printed figure and the verdict of every row that signoff judged. The target fails only when a bench printed no figures. A row that signoff finds missed is reported but does not stop the run.

Note that ``--corner`` replaces the corners of every row. The power and function_tt rows, which the specification gives at tt alone, are therefore judged at every crossing. The trim_low and trim_high rows carry mismatch samples and are left out by ``--samples 0``, so only their figures (trim_err_low_pct, trim_err_high_pct) are printed. The rf bench prints gm1 at the trim point (gm1_trim_ms, at the same process, passives and mid-scale codes, at 1.2 V and 27 C) and its drift to the crossing's own supply and temperature (gm1_drift_pct).

3. Figures
----------

Section 3 is written by ``benches/crossings.py`` (``make crossings-doc``) between the two comment lines that mark it, and is replaced whole on every regeneration.

.. begin of the part written by benches/crossings.py

The main figures of every crossing are given in the table below.

====================================  ====  =============  =============  ==============  ============  ============
Figure                                Unit  x_ss_cold_typ  x_ff_hot_lowv  x_ff_hot_highv  x_ss_cap_bcs  x_ff_cap_wcs
====================================  ====  =============  =============  ==============  ============  ============
core current after both ramps, least  mA    3.73           7.59           9.61            4.24          7.79
start-up time, longer ramp            us    7.32           5.93           5.41            7.24          5.58
supply power                          mW    4.38           8.84           13.6            4.99          11.0
transient gain, least                 dB    21.3           22.9           24.2            22.2          21.0
Rollett K, 2.45 GHz state, least            2.51           2.18           2.08            2.38          2.26
Rollett K, 5.25 GHz state, least            2.51           2.18           2.08            2.38          2.26
M1 gm                                 mS    49.9           68.5           79.9            54.2          69.6
M1 gm at the trim point               mS    60.0           74.1           74.1            64.9          64.1
M1 gm from the trim point             %     -16.9          -7.58          7.86            -16.4         8.54
M1 drain current                      mA    3.73           7.59           9.61            4.24          7.79
M1 drain-source voltage               V     0.344          0.392          0.574           0.331         0.608
secondary trim code                         8              13             13              13            4
gate-source trim code                       8              10             10              10            6
S11 minimum from 2.45 GHz after trim  %     0.341          0.0723         0.0445          0.253         0.0913
S11 minimum from 5.25 GHz after trim  %     2.29           1.01           0.410           1.73          0.680
S11, 2.40-2.50 GHz, worst             dB    -19.2          -18.9          -17.5           -19.2         -17.8
S11, 5.15-5.35 GHz, worst             dB    -15.6          -16.0          -17.5           -16.5         -16.9
gain, 2.40-2.50 GHz, least            dB    20.6           21.4           22.9            20.7          22.1
gain, 5.15-5.35 GHz, least            dB    26.1           26.9           27.8            26.1          27.5
noise figure, 2.40-2.50 GHz, worst    dB    2.71           3.46           3.32            2.61          3.35
noise figure, 5.15-5.35 GHz, worst    dB    2.55           3.12           2.89            2.46          2.95
====================================  ====  =============  =============  ==============  ============  ============

The start-up bench gives the figures below for each supply ramp.

==========================  ====  =============  =============  ==============  ============  ============
Figure                      Unit  x_ss_cold_typ  x_ff_hot_lowv  x_ff_hot_highv  x_ss_cap_bcs  x_ff_cap_wcs
==========================  ====  =============  =============  ==============  ============  ============
core current, 10 ns ramp    mA    3.73           7.59           9.61            4.24          7.79
start-up time, 10 ns ramp   us    1.09           0.803          0.787           0.886         1.16
core current, 100 us ramp   mA    3.73           7.59           9.61            4.24          7.79
start-up time, 100 us ramp  us    7.32           5.93           5.41            7.24          5.58
==========================  ====  =============  =============  ==============  ============  ============

The rows that signoff judged and did not find met are listed below.

- power at x_ff_hot_highv: missed on the schematic, 13.5917 mW (at most 10)
- power at x_ff_cap_wcs: missed on the schematic, 10.9871 mW (at most 10)

The benches that printed no figures are listed below.

- none

.. end of the part written by benches/crossings.py

4. Cases that break a row or a budget
-------------------------------------

The cases below were read from section 3 of the present run against the rows of the locked limits and the budgets of the plan (core current at most 7.5 mA at every corner and crossing, gm1 within 8% of the trim point, Vds1 at least 0.3 V, start-up within 2 us of the supply at 90% on the fast ramp). This list is written by hand and must be revised after each regeneration.

- Core current over 7.5 mA: 9.61 mA at x_ff_hot_highv, 7.79 mA at x_ff_cap_wcs and 7.59 mA at x_ff_hot_lowv.
- gm1 more than 8% from the trim point: -16.9% at x_ss_cold_typ (49.9 mS against 60.0 mS), -16.4% at x_ss_cap_bcs (54.2 against 64.9 mS) and +8.5% at x_ff_cap_wcs (69.6 against 64.1 mS). x_ff_hot_highv (+7.9%) and x_ff_hot_lowv (-7.6%) are within the budget by less than 0.5%.
- trim_high (at most 2%): trim_err_high_pct is 2.29% at x_ss_cold_typ. The search kept the mid-scale codes at 1.2 V and 27 C, and the 5.25 GHz minimum then moved down with gm1. The row itself was not judged, because it is a mismatch row and the run had no samples. The next largest is 1.73% at x_ss_cap_bcs.
- power (at most 10 mW, a typical-only row judged here by ``--corner``): 13.6 mW at x_ff_hot_highv and 11.0 mW at x_ff_cap_wcs.

No crossing breaks the Vds1 budget (the least is 0.331 V at x_ss_cap_bcs) or the fast-ramp start-up budget (the longest is 1.16 us at x_ff_cap_wcs). Every other row that signoff judged was met.

The breaking cases are not mended in this run, and none is kept yet as a row of ``signoff/duet.toml``. They stand in ``signoff/pending`` under the crossings item.
