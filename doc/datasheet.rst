.. ----------------------------------------------------------------------------
.. datasheet.rst  Duet dual-band LNA datasheet
.. ----------------------------------------------------------------------------

Duet dual-band LNA
==================

1. Description
--------------

Duet is a low-noise amplifier for a Wi-Fi and Bluetooth combo receiver on IHP SG13G2, built from sg13_lv devices at 1.2 V. One input pin, RF_IN, is matched at 2.45 GHz and 5.25 GHz at the same time by a dual-resonant transformer match in series with the gate of an inductively degenerated cascode. The primary (Lg, 3.9 nH) couples with k = 0.6 to a secondary (L2, 3 nH) that is tuned by a MIM capacitor C2. The input reactance then vanishes at two frequencies. The DC block sits in series with the gate loop and tunes it above the secondary, so that the 5.25 GHz match is set mainly by the gate loop and the 2.45 GHz match mainly by the secondary. The output is an LC tank (LL, 2.85 nH) whose band switch adds a MIM bank for the 2.45 GHz band.

Process, supply and temperature move both matched frequencies by several percent, so two 4-bit binary MIM banks pull them back to the band centres. The secondary bank (sec) acts mainly on the 2.45 GHz match and the gate-source bank (gs) mainly on the 5.25 GHz match. The codes are found once in production at 1.2 V and 27 C and are held at every supply and temperature. The bias holds M1's gm, not its current, to keep the trimmed match in place: a replica loop sets the gm of one of M1's own RF fingers, with copies of the cascode whose drains follow the supply as M1's does.

The block diagram below shows the signal path.

::

            2.2 pF      Lg 3.9 nH (k = 0.6)                        VDD --LL 2.85 nH--+
  RF_IN --||------[ primary ]------+ gate                                             |
                                   |        +--------------+  out                     +--> RF_OUT
                               trim_gs      | M2  5 cells  |----------+---------------+    (mixer)
                             (gate-source)  | M1  280 um   |          |
                                            | GAIN = 0: 3 M2 cells to VDD
             [ secondary L2 3 nH ]--+ sec   +--------------+     band_switch
             |                      |            src |           (BAND = 1: 2.45 GHz)
          C2 (MIM)              trim_sec            Ls 0.6 nH
             |                      |                |          bias (replica loop) --> vbias
            VSS                    VSS              VSS              decap VDD-VSS

The drawn core, duet_core, contains the cascode, the bias, both trim banks, the band switch and the supply decoupling. The top cell duet_lna adds the match's two kit MIMs (the 2.2 pF DC block and C2) and the coils. The IP contains no logic, and its trim, band and mode pins are static.

2. Pins
-------

The pins of duet_lna are listed below.

=========  ======  ============================================================
Pin        Type    Function
=========  ======  ============================================================
rf_in      RF in   input, AC-coupled by the 2.2 pF DC block
rf_out     RF out  output into the mixer, DC at VDD through LL
vdd        supply  1.2 V
vss        ground
band       static  1 selects the 2.45 GHz band, 0 the 5.25 GHz band
sec0-sec3  static  secondary trim code, binary, bit 0 first, mid-scale 8
gs0-gs3    static  gate-source trim code, binary, bit 0 first, mid-scale 8
en         static  1 powers the LNA on, 0 powers it down (section 11)
gain       static  1 selects high gain, 0 low gain, about 9 dB less (section 11)
=========  ======  ============================================================

Code 0 is the least capacitance, and both matched frequencies fall as either code rises. Control pins are driven to VSS or VDD through 1 kohm or less (section 3). The core's own ports (gate, src, out, sec) connect it to the match and the coils, which the integrator provides.

3. Operating conditions
-----------------------

Every figure of this datasheet holds over the conditions below. The coils are the integrator's, and the figures assume lumped coils of the given values with Q = 10 at both band centres (a series resistance of 1.05 ohm/nH and a parallel resistance of 484 ohm/nH).

==========================  ==========================================================
Condition                   Value
==========================  ==========================================================
Supply                      1.08 to 1.32 V, fed through 0.3 ohm and 1 nH
Temperature                 -40 to 85 C
Process corners             tt, ss and ff devices, MIM and rppd from bcs to wcs
Transformer                 Lg 3.9 nH, L2 3 nH, k = 0.6
Source and load coils       Ls 0.6 nH, LL 2.85 nH
RF_IN                       50 ohm source behind 100 fF of pad and ESD capacitance
RF_OUT                      mixer input, 150 fF in parallel with 2 kohm (AC-coupled)
Control pins                VSS or VDD through 1 kohm or less
Trim                        once, at 1.2 V and 27 C
==========================  ==========================================================

4. Electrical characteristics
-----------------------------

The table below gives every row of the specification, with its typical figure (tt: 1.2 V, 27 C) and its worst over the four sign-off corners, tt, ss_hot (1.08 V, 85 C, wcs passives), ss_cold (1.08 V, -40 C, wcs) and ff_cold (1.32 V, -40 C, bcs), and the project corner of slow transistors with bcs passives (1.08 V, -40 C). The trim rows also run ten mismatch samples at each corner. Every figure comes from the extracted layout of duet_core inside the schematic top cell, from one run of ``signoff run signoff/duet.toml`` at commit c07b8c8 on 2026-12-25, in the default state (EN = 1, GAIN = 1). The mode rows are in section 11.

The limits are the specification's. A stretch row is printed but gates nothing, and the untrimmed errors have no limit.

The Rollett K and abs(D) rows are of the two-port with the pad at RF_IN and the mixer load at RF_OUT inside it (section 3), between 50 ohm ports, from the stability bench. They are not the amplifier's own two-port, so another load at RF_OUT (another mixer input, a bond wire or a probe) changes them, and the sign-off run does not give K for it.

===================================================  =========  ===========================  =================
Figure                                               Typical    Worst, where                 Limit
===================================================  =========  ===========================  =================
S11 over 2.40-2.50 GHz after trim, worst             -18.7 dB   -16.9 dB, ss/bcs             -8 dB at most
S11 over 5.15-5.35 GHz after trim, worst             -18.4 dB   -17.5 dB, ss_hot             -8 dB at most
S11 minimum from 2.45 GHz after trim                 0.35 %     0.71 %, ss_cold sample 4     2 % at most
S11 minimum from 5.25 GHz after trim                 0.49 %     1.47 %, ss_hot sample 3      2 % at most
S11 minimum from 2.45 GHz at codes 8 (untrimmed)     1.54 %     5.20 %, ss_cold              printed
S11 minimum from 5.25 GHz at codes 8 (untrimmed)     2.24 %     6.83 %, ss_hot               printed
Gain into the mixer load, 2.40-2.50 GHz, least       20.8 dB    18.3 dB, ss_hot              10 dB at least
Gain into the mixer load, 5.15-5.35 GHz, least       26.8 dB    26.1 dB, ss_hot              10 dB at least
Noise figure over 2.40-2.50 GHz, worst               3.25 dB    3.94 dB, ss_hot              5.0 dB at most
Noise figure over 5.15-5.35 GHz, worst               3.35 dB    3.97 dB, ss_hot              5.5 dB at most
In-band gain less supply gain at 2.45 GHz            37.1 dB    35.9 dB, ss/bcs              20 dB at least
In-band gain less supply gain at 5.25 GHz            52.4 dB    51.2 dB, ss/bcs              20 dB at least
Rollett K over 0.1-20 GHz, BAND = 1, least           8.06       6.93, ff_cold                1 at least
Rollett K over 0.1-20 GHz, BAND = 0, least           4.47       4.12, ff_cold                1 at least
abs(D) over 0.1-20 GHz, largest                      0.928      0.932, ss_cold               1 at most
Transient gain of a 2.45 and a 5.25 GHz tone, least  20.5 dB    15.5 dB, ss_hot              10 dB at least
Core current after fast and slow supply ramps        5.97 mA    4.77 mA, ss_cold             1 mA at least
Start-up, supply at 90% to current within 5%         0.36 us    0.74 us, ss_hot              10 us at most
Supply power                                         7.84 mW                                 10 mW at most, tt
Model against transistors, 2.45 GHz minimum          0.05 %     0.05 %, tt                   3 % at most
Model against transistors, 5.25 GHz minimum          0.07 %     0.25 %, ff_cold              3 % at most
Noise figure at 2.45 GHz (stretch)                   2.90 dB                                 4.0 dB at most
IIP3 at 2.45 GHz, codes 8 (stretch)                  -0.11 dBm                               -12 dBm at least
Own-to-other ratio, 2.45 GHz (project row, model)    2.03       2.02, ss_cold                1.5 at least
Own-to-other ratio, 5.25 GHz (project row, model)    1.93       1.72, ff_cold                1.5 at least
Trimmed codes' margin to a bank's end (project row)  6          3, ss_cold sample 3          2 at least
Trim sweeps a part (project row)                     6          10, ff_cold sample 9         16 at most
Bias loop phase margin (project row)                 68.2 deg   63.1 deg, ff_cold sample 2   45 deg at least
Pins through 30 or 100 ohm, NF 2.40-2.50 GHz         3.26 dB    3.94 dB, ss_hot              5.0 dB at most
Pins through 30 or 100 ohm, NF 5.15-5.35 GHz         3.36 dB    3.97 dB, ss_hot              5.5 dB at most
Pins through 30 or 100 ohm, minimum from 2.45 GHz    0.02 %     0.29 %, ss_cold              2 % at most
Pins through 30 or 100 ohm, minimum from 5.25 GHz    0.07 %     0.48 %, ss_hot               2 % at most
===================================================  =========  ===========================  =================

In this table ss/bcs is the project corner of slow transistors with bcs passives. The typical figures of the trim rows are the worst of the ten samples at tt. The supply power was 10.6 mW at ff, 85 C and 1.32 V on an earlier core (Crossings, section 3), where the specification sets no limit.

The transient gain is met on the extraction at every corner. Earlier cores could not be measured at ss_hot, because the extraction gives the RF device model to plain bias devices and the transient stopped at its first step. The extraction still does so, but with the gain step's cascode the transient runs there.

The noise-figure budgets of the staggered match (project rows, at most 4.3 dB over 2.40-2.50 GHz at every corner and 3.5 dB at tt, and 4.5 dB over 5.15-5.35 GHz) are judged on the nominal runs and hold there. Over the mismatch samples of the trim rows the worst figures are 4.25 dB over 2.40-2.50 GHz (ss_hot, sample 4, whose bias mismatch leaves M1 at 46.5 mS), 3.32 dB at tt, and 4.11 dB over 5.15-5.35 GHz.

Each bank switch's gate is fed through about 5 kohm of rppd inside the core, so that the drive of the control pins does not load the match. The pins rows (project rows) trim and measure each part with every control pin driven through 30 ohm and through 100 ohm. The search picks the same codes through those drives as through 1 kohm at every corner except ss/bcs, where it ends one secondary code lower, and at the same codes the noise figures move by 0.01 dB or less.

5. Trim
-------

5.1 Bank sensitivities
......................

The DC block tunes the gate loop above the secondary, so the secondary bank acts mainly on the 2.45 GHz match and the gate-source bank mainly on the 5.25 GHz match. The move of each minimum for one code at mid-scale (codes 7 and 9, the other bank at 8, each band in its own band state) is given below in percent of the band centre, from the model bench in the sign-off run of section 4.

=======  =============  ============  ============  =============  =========  ==========
Corner   2.45 GHz, sec  2.45 GHz, gs  5.25 GHz, gs  5.25 GHz, sec  Ratio low  Ratio high
=======  =============  ============  ============  =============  =========  ==========
tt       0.85 %         0.42 %        1.20 %        0.62 %         2.03       1.93
ss_hot   0.86 %         0.42 %        1.07 %        0.53 %         2.03       2.02
ss_cold  0.86 %         0.42 %        1.05 %        0.53 %         2.02       2.00
ff_cold  0.83 %         0.41 %        0.86 %        0.50 %         2.04       1.72
ss/bcs   0.85 %         0.42 %        0.91 %        0.50 %         2.02       1.81
=======  =============  ============  ============  =============  =========  ==========

The banks are binary and their steps are uneven. Each bit carries a fixed share of parasitic capacitance on its switch node, so the step at a carry (7 to 8 most of all) is larger than the step of bit 0, and the steps shrink towards code 15. The figures above span the 7-to-8 carry. The trim map in the Records document (section 4) gives both minima over every code pair.

5.2 Errors before and after trim
................................

At mid-scale codes (8 and 8) the S11 minima lie up to 5.20% from 2.45 GHz and 6.83% from 5.25 GHz over the corners, most of it from the MIM corner. After trim every minimum lies within 0.71% (2.45 GHz) and 1.47% (5.25 GHz) of its centre, over every corner and mismatch sample, against 2%. The codes that the search picks at the test floor, over the ten mismatch samples and the nominal part of each corner, are given below.

=======  ==============  ===========  ======
Corner   Secondary code  Gate-source  Sweeps
=======  ==============  ===========  ======
tt       6 to 7          6 to 8       6 to 6
ss_hot   3 to 5          4 to 7       6 to 8
ss_cold  3 to 5          4 to 7       6 to 8
ff_cold  10 to 11        8 to 11      6 to 10
ss/bcs   10 to 11        9 to 11      6 to 8
=======  ==============  ===========  ======

ss_hot and ss_cold share their codes because the trim is made at the same process, supply and temperature. Every part keeps at least three codes to either end of both banks.

5.3 Trimming a part
...................

The production trim procedure is ``duet.trim.search``. It needs S11 sweeps of the part at the code pairs it asks for, at 1.2 V and 27 C, each band in its own band state: 2.15 to 2.85 GHz with BAND = 1 and 4.6 to 6.1 GHz with BAND = 0, with steps of 0.2% of frequency or finer. The sweeps are Touchstone files (.s1p, or .s2p, of which S11 is read) as a network analyser writes them, in any frequency unit and format.

The search sweeps both bands at mid-scale and steps straight to the pair that the bank sensitivities of section 5.1 (at tt) predict. It then fits each band's minimum as a plane in both codes from the sweeps taken, sweeps the pair that the planes predict best, and keeps the best pair measured once the planes settle. If a band cannot be bracketed, one bank is stepped towards the stranded centre with the other re-trimmed. It took 6 to 10 sweeps a part in the sign-off run. The example below drives it from an analyser.

::

   from duet import testfloor, trim

   def sweep(band, sec, gs):
       set_pins(band=1 if band == "low" else 0, sec=sec, gs=gs)
       low, high = trim.WINDOWS[band]
       return analyser.measure_s1p(low, high, step=0.001)   # path of the file

   codes = trim.search(sweep, prior=testfloor.SENSITIVITY)
   write_trim_pins(codes.sec, codes.gs)

The search fails with ``trim.TrimError`` on a truncated, coarse or garbled sweep, or when no code pair brings a minimum to its centre. In the second case the error (``trim.OutOfRange``) names the nearest pair it measured, so that the part's residual error can be logged before it is rejected.

6. Match model
--------------

A Python model (``duet.model``) predicts both matched frequencies and the noise figure. It solves the quartic of the lossless input reactance for its two roots, and refines each root to the S11 minimum of the whole lumped input network (pad, DC block, coils with their losses, C2, and the core) by the benches' parabola rule. The core enters as the admittance matrix G + jwC of its four ports (gate, src, out and sec), from block simulations of whichever core netlist signoff supplies at each corner and band state, so the gate-source capacitance, gm and the Miller path through the loaded out node are all included. The quartic's roots alone lie 7 to 9% below the 2.45 GHz minimum and 16 to 19% below the 5.25 GHz minimum, because the pad, the DC block, the losses and the gate's capacitance to ground move them.

The model bench compares the model with the transistors' own S11 minima at mid-scale codes. Its figures, on the extracted layout from the run named in section 4, are given below.

=======  ============  ==========  ======  ============  ==========  ======  ==============  ==============
Corner   2.45 GHz min  model       error   5.25 GHz min  model       error   NF 2.45 GHz     NF 5.25 GHz
         transistors                       transistors                       model / trans.  model / trans.
=======  ============  ==========  ======  ============  ==========  ======  ==============  ==============
tt       2.4122 GHz    2.4111 GHz  0.05 %  5.1325 GHz    5.1359 GHz  0.07 %  3.15 / 3.34 dB  3.82 / 3.44 dB
ss_hot   2.3266 GHz    2.3259 GHz  0.03 %  4.8915 GHz    4.8797 GHz  0.24 %  4.86 / 5.15 dB  4.85 / 4.42 dB
ss_cold  2.3226 GHz    2.3216 GHz  0.04 %  4.9176 GHz    4.9104 GHz  0.15 %  3.61 / 3.80 dB  3.56 / 3.16 dB
ff_cold  2.5085 GHz    2.5079 GHz  0.02 %  5.3660 GHz    5.3796 GHz  0.25 %  2.01 / 2.15 dB  2.88 / 2.58 dB
ss/bcs   2.5086 GHz    2.5082 GHz  0.02 %  5.3675 GHz    5.3782 GHz  0.20 %  2.03 / 2.21 dB  2.95 / 2.67 dB
=======  ============  ==========  ======  ============  ==========  ======  ==============  ==============

The limit is 3%. The noise figures are those at the band centres, at mid-scale codes, where the corners' untrimmed minima lie up to 6.8% away, so they are higher than the trimmed figures of section 4.

The noise figure from the model leaves out the cascode device, the bias and the mixer's noise, and takes the core's drain noise at the band centre.

7. Schematic and extracted layout
---------------------------------

The match is centred on the extracted core. The table below compares schematic and extraction at tt, codes 8 and 8, on the core before the staggered match (10 pF DC block, ``signoff sim signoff/duet.toml rf --corner tt --samples 0`` at commit 5667850, with and without ``--schematic``). It was not run again for the staggered match. The extraction writes each RF finger as its own device, with less gate capacitance than the schematic's RF cell.

=========================  ===================  ===================
Figure at codes 8 and 8    Schematic            Extracted
=========================  ===================  ===================
gm of M1 at the ports      57.3 mS              57.3 mS
S11 minimum, low band      2.404 GHz (-1.9 %)   2.422 GHz (-1.1 %)
S11 minimum, high band     5.082 GHz (-3.2 %)   5.138 GHz (-2.1 %)
S11 at the low minimum     -26.3 dB             -27.3 dB
S11 at the high minimum    -27.9 dB             -18.6 dB
=========================  ===================  ===================

8. Layout
---------

duet_core is drawn by one KLayout script from the kit's SG13_dev cells and measures 276 by 511 um (141,200 um2). The RF path runs in a line from the gate port, placed beside M1, through M1 and M2 to the out port. The gate-source bank sits beside M1, the secondary bank at the sec port, the band switch at out, and the bias beside M1, with the decoupling filling the rest. M2's column beside M1 holds the two fixed cells and the three steered pairs, whose gate lines leave to the right for their drivers and their two 1.9 pF MIMs, laid over the drivers above the band bank. The enable devices sit in the bias rows. Each bank switch's gate resistor lies beside the switch, with the pin's riser under the gate. The core passes the kit's DRC with no violation and matches its schematic in LVS (``signoff run signoff/duet_core.toml`` at commit c07b8c8 on 2026-12-25, which also caught the planted layout fault, an open bank unit, by LVS).

.. image:: plots/layout.png
   :width: 50%

9. Curves
---------

The plots below come from ``make plots`` (``signoff sim benches/plots.toml curves --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2 --out build/plots``, run on 2026-12-25 at commit c07b8c8), on the extracted layout at the codes that the trim procedure picks at each corner. The S11 and gain plots give high gain as solid lines and low gain, at the same codes, as dashed lines. Each plot names its run in its footer.

.. image:: plots/s11.png
.. image:: plots/gain.png
.. image:: plots/noise.png
.. image:: plots/rollett_k.png

The Rollett K plot is of the two-port with the pad at RF_IN and the mixer load at RF_OUT inside it, as in section 4. Its least factor over 0.1 to 20 GHz is 4.12 (ff_cold, BAND = 0, high gain, code 15, near 10.7 GHz). The stability bench sweeps on to 50 GHz in both gain states (section 11.2). The trim map below was made on the core before the modes (fixed gate-source MIM of 51 fF) and was not run again.

The trim map below comes from ``make trim-map`` (``signoff sim benches/trim_map.toml trim_map --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2 --out build/trim_map``, run on 2026-12-23). It gives both minima that the model predicts over every code pair at each corner's own supply and temperature, with the model's error at five code pairs against the transistors (1.57% at most, at the code extreme sec 15, gs 0). Its figures are in the Records document, section 4.

.. image:: plots/trim_map.png

10. Long records
----------------

S-parameter files from 0.1 to 20 GHz for each corner, band state, gain state and codes 0, 8 and 15 are written by ``make sparams``, and the compression point and intercept of both bands by ``make linearity``. Their figures and the runs that made them are in the Records document, sections 2 and 3. The S-parameters were made on the core before the bank switches' gate resistors and the restaggered match (commit 7cca68c) and were not run again. The linearity record was made on the core before the staggered match (10 pF DC block) and was not run again. On that core, at tt with the trimmed codes, the 1 dB input compression point was -13.7 dBm at 2.45 GHz and -18.7 dBm at 5.25 GHz, and IIP3 was -1.79 dBm and -7.09 dBm. The compression bench of the sign-off run gives -11.2 dBm at 2.45 GHz and codes 8 on this core (section 11.2).

11. Modes
---------

Two static pins set the mode. Every row of section 4 holds in the default state (EN = 1, GAIN = 1), and the gain rows also hold in low gain. The states are listed below.

====  ====  ================================================================
EN    GAIN  State
====  ====  ================================================================
1     1     high gain, every row of section 4
1     0     low gain, three of the five cascode cells steer to VDD
0     x     powered down, trim and band pins keep their states
====  ====  ================================================================

11.1 Power-down
...............

EN = 0 pulls vbias to VSS through a 2 um nMOS, opens the bias amplifier's tail resistor and lifts its mirror to VDD, and holds the start-up off. M1 then carries no current, and the gate discharges through the 20 kohm feed. The figures below are from the powerdown bench of the sign-off run of section 4, on the extracted core, codes 8. Off time runs from EN falling through half the supply to the core current under 1% of its on value. Wake-up runs from EN rising through half the supply to the core current within 5% of its settled value and the gain of a 2.45 GHz tone within 1 dB of its settled gain, whichever is later. The gain is read from 12-period bursts every 80 ns, so the wake-up figure is an upper bound.

===========================  ========  ================  ====================
Figure                       Typical   Worst, where      Limit (project rows)
===========================  ========  ================  ====================
Supply current with EN = 0   1.84 uA   6.57 uA, ff_cold  5 uA at tt, 20 uA
Off time                     0.044 us  0.054 us, ss_hot  1 us at most
Wake-up time                 0.37 us   0.47 us, ss_cold  1 us at most
S11 at 2.45 GHz with EN = 0  -18.6 dB  -8.6 dB, ff_cold  printed
S11 at 5.25 GHz with EN = 0  -4.8 dB   -4.4 dB, ss_cold  printed
===========================  ========  ================  ====================

The supply current with EN = 0 is nearly all gate current of the decoupling's damping leg, 3800 um by 1 um of thin-oxide nMOS that stays across the supply. The leakage count below gives each path that stays on, from transient device currents on the schematic (codes 8, BAND = 1, 1.5 to 2 us after EN falls), in nA.

================================================  =======  =======  =======
Path                                              tt       ss_hot   ff_cold
================================================  =======  =======  =======
Damping leg gate oxide, through its resistor      1808     370      6577
M2 over M1, subthreshold                          15.9     19.1     5.5
Replica's degenerated branch                      14.6     28.5     4.3
Replica finger and its M2 copy                    3.8      4.4      2.9
Band switch driver (BAND = 1; BAND = 0: 3.7 nA)   0.08     0.11     0.04
Enable inverter                                   0.11     0.03     0.45
Other bias devices                                0.6      1.1      0.2
Supply current, whole core                        1841     422      6587
================================================  =======  =======  =======

No resistor carries a current of its own with EN = 0 (the largest drop, across the gate feed, is 7.6 uV). The trim and band switches' gate currents (6.8 nA at tt, 31 nA at ff_cold for the largest) come from the control pins, not from VDD. The leakage count was made on the schematic before the gain step's cascode was merged. The supply currents with EN = 0 of the table above are from the final core.

11.2 Gain step
..............

GAIN = 0 swaps the gates of the three steered cascode cells and their twins, so three fifths of M1's signal current go to VDD. M1 sees five cells on its drain in both states, so its current moves 0.04% between them. Low gain is measured at the codes trimmed in high gain, with no second trim, at each corner's own supply and temperature. The figures below are from the rf, stability and compression benches of the sign-off run of section 4, on the extracted core. The Rollett K and abs(D) rows are of the two-port with the pad at RF_IN and the mixer load at RF_OUT inside it.

================================================  ========  ========================  ====================
Figure                                            Typical   Worst, where              Limit (project rows)
================================================  ========  ========================  ====================
Gain step at 2.45 GHz                             8.31 dB   8.12 dB, ss_cold          8 to 10 dB
Gain step at 5.25 GHz                             8.79 dB   8.44 dB, ss_hot           8 to 10 dB
Low-gain gain, 2.40-2.50 GHz, least               12.7 dB   10.2 dB, ss_hot           10 dB at least
Low-gain gain, 5.15-5.35 GHz, least               18.2 dB   17.9 dB, ss_hot           10 dB at least
Low-gain S11, 2.40-2.50 GHz, worst                -17.5 dB  -16.4 dB, ff_cold         -8 dB at most
Low-gain S11, 5.15-5.35 GHz, worst                -19.9 dB  -19.8 dB, ff_cold         -8 dB at most
2.45 GHz minimum's move between gain states       0.33 %    0.41 %, ss_hot sample 9   0.3 % at most, open
5.25 GHz minimum's move between gain states       4.14 %    4.97 %, ff_cold sample 3  0.3 % at most, open
M1's current change between gain states           0.035 %   0.041 %, ss_hot           1 % at most
Vds1 in high gain                                 0.487 V   0.312 V, ss/bcs           0.3 V at least
Rollett K, 0.1-50 GHz, both gain and band states  4.47      4.12, ff_cold             1 at least
abs(D), 0.1-50 GHz, both gain and band states     0.978     0.979, ff_cold            1 at most
Input 1 dB compression, low gain less high gain   5.39 dB                             6 dB at least, open
================================================  ========  ========================  ====================

The typical figures of the move rows are the worst of the ten samples at tt. Two budgets are not met and stay open in the pending file. The 5.25 GHz minimum moves up 2.3 to 5.0% in low gain, because a cascode cell's intrinsic gain is only about 23: the out swing sets much of mid's swing, M1's gate-drain capacitance carries it to the gate, and low gain cuts the out swing by about 9 dB. S11 still stays under -16 dB over both bands in low gain, because the 5.25 GHz dip deepens as it moves. The input compression point rises 5.39 dB from high to low gain (-11.2 and -5.8 dBm at tt), since in low gain M1's own gate swing limits it. Design failures, sections 19 and 20, record the attempts. The model, fed with the core's port matrices in both gain states, predicts the moves as 0.12 to 0.26% (2.45 GHz) and 2.4 to 4.9% (5.25 GHz) over the corners at codes 8.

The steered cells are drawn as RF cells and simulated with the kit's plain device model (Design failures, section 24). The coils' models are fitted at the band centres only, so the stability figures above 20 GHz speak for the core.

12. Not contained
-----------------

The IP does not contain the coils and the transformer, the pad and its ESD protection, or any logic: the trim, band and mode pins must be held by the integrator's registers. It has no gain states beyond the two of GAIN and no bypass. The trim codes must be found per part by the procedure of section 5.2 and stored off the IP.
