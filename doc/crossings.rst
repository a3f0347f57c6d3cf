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

The figures of section 3 come from the commands below, on the extracted layout of duet_core inside the schematic top cell, with no mismatch samples. The bias_loop bench wires the schematic blocks itself to open the loop, so its phase margin is a schematic figure. The present figures come from one run at commit 7fa65ab on 2026-12-24 (the circuits of the sign-off run at 7cca68c), which took 40.5 minutes on two cores.

::

   make crossings        # signoff sim benches/crossings.toml startup power function
                         #   stability bias_loop bias_states rf --corner NAME,
                         #   then powerdown compression in a second run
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
core current after both ramps, least  mA    5.34           7.11           7.33            6.05          5.78
start-up time, longer ramp            us    0.384          0.287          0.273           0.581         0.394
supply power                          mW    6.31           8.37           10.6            7.14          8.40
transient gain, least                 dB    20.3           21.0           21.8            21.4          17.7
Rollett K, 2.45 GHz state, least            8.23           7.23           7.04            7.55          8.42
Rollett K, 5.25 GHz state, least            5.40           5.16           5.08            5.22          5.55
bias loop phase margin                deg   72.9           70.6           64.2            71.6          68.8
bias loop equilibria                        1              1              1               1             1
M1 gm                                 mS    57.7           59.1           61.4            62.0          52.4
M1 gm at the trim point               mS    57.7           62.7           62.7            62.2          53.6
M1 gm from the trim point             %     -0.127         -5.72          -2.13           -0.346        -2.18
M1 drain current                      mA    5.34           7.11           7.33            6.05          5.78
M1 drain-source voltage               V     0.327          0.413          0.628           0.312         0.664
secondary trim code                         7              11             11              11            4
gate-source trim code                       7              8              8               9             4
S11 minimum from 2.45 GHz after trim  %     0.0267         0.254          0.333           0.0658        0.358
S11 minimum from 5.25 GHz after trim  %     0.0277         0.928          0.346           0.0795        0.0750
S11, 2.40-2.50 GHz, worst             dB    -19.5          -18.3          -17.7           -18.4         -18.4
S11, 5.15-5.35 GHz, worst             dB    -19.4          -18.2          -19.3           -20.2         -17.9
gain, 2.40-2.50 GHz, least            dB    20.6           19.9           20.8            20.3          20.3
gain, 5.15-5.35 GHz, least            dB    26.5           25.5           25.9            26.5          25.9
noise figure, 2.40-2.50 GHz, worst    dB    2.64           3.78           3.71            2.74          3.69
noise figure, 5.15-5.35 GHz, worst    dB    2.94           3.93           3.87            2.94          3.86
====================================  ====  =============  =============  ==============  ============  ============

The start-up bench gives the figures below for each supply ramp.

==========================  ====  =============  =============  ==============  ============  ============
Figure                      Unit  x_ss_cold_typ  x_ff_hot_lowv  x_ff_hot_highv  x_ss_cap_bcs  x_ff_cap_wcs
==========================  ====  =============  =============  ==============  ============  ============
core current, 10 ns ramp    mA    5.34           7.11           7.33            6.05          5.78
start-up time, 10 ns ramp   us    0.384          0.287          0.273           0.319         0.394
core current, 100 us ramp   mA    5.34           7.11           7.33            6.05          5.78
start-up time, 100 us ramp  us    0              0              0               0.581         0
==========================  ====  =============  =============  ==============  ============  ============

The rf bench gives the figures below in low gain, at the codes trimmed in high gain, and against high gain.

===========================================  ====  =============  =============  ==============  ============  ============
Figure                                       Unit  x_ss_cold_typ  x_ff_hot_lowv  x_ff_hot_highv  x_ss_cap_bcs  x_ff_cap_wcs
===========================================  ====  =============  =============  ==============  ============  ============
S11, 2.40-2.50 GHz, worst, low gain          dB    -18.2          -16.9          -16.4           -17.7         -16.4
S11, 5.15-5.35 GHz, worst, low gain          dB    -20.3          -20.0          -19.5           -20.5         -18.9
gain, 2.40-2.50 GHz, least, low gain         dB    12.5           11.6           12.4            12.1          12.2
gain, 5.15-5.35 GHz, least, low gain         dB    18.1           17.4           17.6            18.1          17.7
gain step at 2.45 GHz                        dB    8.19           8.41           8.49            8.23          8.25
gain step at 5.25 GHz                        dB    8.61           8.50           8.74            8.63          8.54
move of the 2.45 GHz minimum between states  %     0.260          0.181          0.189           0.0666        0.664
move of the 5.25 GHz minimum between states  %     2.98           4.04           4.22            3.43          2.90
M1 current change between states             %     0.0283         0.0535         0.0438          0.0317        0.0377
===========================================  ====  =============  =============  ==============  ============  ============

The power-down and compression benches give the figures below.

=====================================  ====  =============  =============  ==============  ============  ============
Figure                                 Unit  x_ss_cold_typ  x_ff_hot_lowv  x_ff_hot_highv  x_ss_cap_bcs  x_ff_cap_wcs
=====================================  ====  =============  =============  ==============  ============  ============
supply current with EN = 0, most       uA    0.155          7.17           19.1            0.155         19.1
off time from EN falling               us    0.0308         0.0543         0.0544          0.0264        0.0776
wake-up to the core current within 5%  us    0.394          0.298          0.284           0.329         0.405
wake-up to the gain within 1 dB        us    0.244          0.164          0.0843          0.164         0.244
wake-up time, longer of the two        us    0.394          0.298          0.284           0.329         0.405
S11 at 2.45 GHz with EN = 0            dB    -16.9          -8.64          -8.52           -8.41         -17.2
S11 at 5.25 GHz with EN = 0            dB    -5.22          -5.88          -5.76           -5.86         -4.57
input P1dB at 2.45 GHz, high gain      dBm   -11.9          -11.0          -9.13           -11.4         -10.4
input P1dB at 2.45 GHz, low gain       dBm   -7.58          -7.21          -6.22           -7.71         -4.51
input P1dB, low gain less high gain    dB    4.28           3.77           2.90            3.71          5.93
small-signal gain step at 2.45 GHz     dB    8.13           8.48           8.57            8.28          8.10
compression.gain_high_small_db               20.2           21.0           21.8            21.4          17.5
compression.gain_low_small_db                12.0           12.5           13.2            13.1          9.37
powerdown.core_off                           2.03e-06       2.05e-06       2.05e-06        2.03e-06      2.08e-06
powerdown.core_on                            5.34           7.11           7.33            6.05          5.78
powerdown.core_on_ma                         5.34           7.11           7.33            6.05          5.78
powerdown.core_settle                        4.90e-06       4.80e-06       4.78e-06        4.83e-06      4.91e-06
powerdown.core_wake                          5.34           7.11           7.33            6.05          5.78
powerdown.core_wake_ma                       5.34           7.11           7.33            6.05          5.78
powerdown.en_fall                            2.00e-06       2.00e-06       2.00e-06        2.00e-06      2.00e-06
powerdown.en_rise                            4.50e-06       4.50e-06       4.50e-06        4.50e-06      4.50e-06
powerdown.gain_last_db                       18.5           20.1           21.1            20.8          15.5
powerdown.gain_on_db                         19.0           20.4           21.3            20.9          15.7
powerdown.off_early_low_ua                   0.157          6.98           18.9            0.156         18.9
powerdown.off_high_ua                        0.155          7.17           19.1            0.155         19.1
powerdown.off_low_ua                         0.155          6.98           18.9            0.155         18.9
powerdown.s11_on_245_db                      -15.2          -23.4          -22.3           -21.7         -9.89
powerdown.supply_off                         0.155          6.98           18.9            0.155         18.9
powerdown.supply_off_early                   0.157          6.98           18.9            0.156         18.9
powerdown.supply_off_high                    0.155          7.17           19.1            0.155         19.1
=====================================  ====  =============  =============  ==============  ============  ============

The rows that signoff judged and did not find met are listed below.

- compression_step at x_ss_cold_typ: missed, 4.28206 dB (at least 6)
- nf_low_budget_tt at x_ff_hot_lowv: missed, 3.78198 dB (at most 3.5)
- compression_step at x_ff_hot_lowv: missed, 3.76564 dB (at least 6)
- powerdown_current_tt at x_ff_hot_lowv: missed, 7.17472 uA (at most 5)
- power at x_ff_hot_highv: missed, 10.6137 mW (at most 10)
- nf_low_budget_tt at x_ff_hot_highv: missed, 3.70696 dB (at most 3.5)
- compression_step at x_ff_hot_highv: missed, 2.90192 dB (at least 6)
- powerdown_current_tt at x_ff_hot_highv: missed, 19.085 uA (at most 5)
- compression_step at x_ss_cap_bcs: missed, 3.70882 dB (at least 6)
- nf_low_budget_tt at x_ff_cap_wcs: missed, 3.6888 dB (at most 3.5)
- compression_step at x_ff_cap_wcs: missed, 5.92933 dB (at least 6)
- powerdown_current_tt at x_ff_cap_wcs: missed, 19.0819 uA (at most 5)

The benches that printed no figures are listed below.

- none

.. end of the part written by benches/crossings.py

4. Cases that break a row or a budget
-------------------------------------

The cases below were read from section 3 of the present run against the rows of the locked limits and the budgets of the plan (core current at most 7.5 mA at every corner and crossing, gm1 within 8% of the trim point, Vds1 at least 0.3 V, start-up within 2 us of the supply at 90% on the fast ramp). This list is written by hand and must be revised after each regeneration.

- power (at most 10 mW, a typical-only row judged here by ``--corner``): 10.6 mW at x_ff_hot_highv. The specification gives supply power at the typical corner only, so this is not a miss of the row. The core current there is 7.33 mA, within the 7.5 mA budget.
- powerdown_current_tt and nf_low_budget_tt are typical-only budgets judged here by ``--corner``. The off current reaches 19.1 uA at 85 C with ff transistors (x_ff_hot_highv and x_ff_cap_wcs), against the 20 uA that holds at every corner, nearly all of it the damping leg's gate oxide.
- compression_step (at least 6 dB, a tt row) misses at every crossing, 2.9 to 5.9 dB, as it misses at tt (pending).
- The 5.25 GHz minimum moves 2.9 to 4.2% between gain states and the 2.45 GHz one up to 0.66% (x_ff_cap_wcs), as at the sign-off corners (pending). The gain steps stay within 8.19 to 8.74 dB.

Every other row that signoff judged was met, and no crossing breaks the gm, core current or start-up budgets (gm moves at most -5.7%, at x_ff_hot_lowv; the most current is 7.33 mA; the longest fast-ramp start-up is 0.39 us). Vds1 is 0.312 V at x_ss_cap_bcs, which the 0.16 um cascode cells lifted from 0.291 V. The bias loop keeps one state and at least 64.2 degrees of phase margin (schematic) at every crossing.

An earlier run, before the bias was replaced and the gate-source MIM raised, broke more: the core current reached 9.61 mA at x_ff_hot_highv, gm1 moved -16.9% at x_ss_cold_typ, trim_err_high_pct reached 2.29% there, and with the first drawn core the trim search failed at x_ss_cap_bcs (Design failures, sections 7 and 10). The x_ss_cap_bcs case is kept in ``signoff/duet.toml`` as a project corner, with its own trim rows over ten mismatch samples, so every row without a corners list of its own is judged there in CI. Its trim rows first missed in 2 of the 10 samples, where the search ran out of gate-source range. The trim search now steps the secondary bank when the gate-source bank runs out, and all ten samples trim to within 0.99% (Design failures, section 11).
