.. ----------------------------------------------------------------------------
.. failures.rst  design failures met, with cause and fix
.. ----------------------------------------------------------------------------

Design failures
===============

Each failure below was seen in a simulation of this project's schematic at tt unless a corner is named. The fix is in the circuit as committed.

1. Match centred low in both bands
----------------------------------

With the plan's starting values (C2 of 0.94 pF fixed, 0.12 pF fixed from gate to source) the S11 minima fell at 2.34 and 4.89 GHz, and the high-band dip was only -10 dB deep. Cause: the gate-source total with M1's overlap and Miller share was larger than budgeted. Fix: C2 and the fixed gate-source MIM were re-centred with the sensitivities of the plan (0.38% and 0.11% per 1% of C2 or of the gate-source total), Ls was raised to 0.5 nH for the high-band real part, and Lg to 3.3 nH.

2. Gate resistance of the RF device model
-----------------------------------------

With rfmode = 1, M1 drawn as one device of 56 fingers gave a noise figure of 5.35 dB at 2.50 GHz and 4.9 dB at 5.35 GHz, and more fingers made it worse. Cause: the kit's RF model adds a fixed 40 ohm of gate resistance (rgo) to every instance, whatever its finger count, and a small-signal run of M1 alone showed 41 ohm in series with its gate. Fix: M1 and M2 are built as arrays of RF cells of two 10 um fingers (m = 14 and m = 5), which is also how a large RF device is laid out. The noise figure fell to 3.08 and 2.66 dB at the worst band edges.

3. Constant-gm reference that did not hold gm
---------------------------------------------

The first reference, an nMOS beta multiplier of 0.13 um devices with the resistor in the source of the wide device, let M1's gm range from 48 mS (ss_hot) to 84 mS (ff_cold). Cause: with only 84 mV across the resistor, DIBL and the body effect of the degenerated device were as large as the signal that sets gm. Fix: a pMOS beta multiplier of 1 um devices, whose degenerated device sits in its own well tied to its source, with the devices in moderate inversion. gm now ranges from 46 mS (ss_cold) to 77 mS (ff_cold) around 64 mS at tt.

4. Reference out of headroom
----------------------------

The first pMOS reference had a 0.98 V source-gate voltage on its diode and left the nMOS mirror at 0.22 V of drain voltage, in triode. Cause: 31 uA per square in 1 um devices. Fix: devices five times wider, so that both mirrors stay saturated down to 1.08 V.

5. Replica out of step with M1
------------------------------

When M1's finger width changed, the supply current dropped from 5.5 to 4.7 mA. Cause: the replica kept its old finger, so it no longer ran at M1's current density. Fix: the replica is one of M1's own 10 um fingers.

6. 5.25 GHz minimum drifts after trim
------------------------------------

With the codes trimmed at 1.2 V and 27 C and held, the 5.25 GHz S11 minimum lay up to 2.18% from its centre at ss_cold (5 of 40 trimmed parts over), against a limit of 2%. Cause: between 1.2 V and 27 C and 1.08 V and -40 C the high-band minimum moved down 1.85%, because M1's current fell from 4.9 to 3.3 mA (the reference lost 9% of its current for 10% less supply, and M1's own drain voltage follows VDD through the cascode's gate), and the trim step of 0.94% adds up to half a step. Three attempts on the old reference failed:

- The reference devices were made 2 um and then 4 um long. The reference current still fell 8% and 6% for 10% less supply, so the drift was unchanged.
- The reference's nMOS mirror was moved into strong inversion (4/2 um). The current still fell 7%.
- The gate-source unit was cut from 18 to 14.4 fF to bring the step to 0.75%. ff_cold then ran out of trim range (even code 15 left the minimum at 5.262 GHz), so the change was withdrawn.

Fix: the replica loop of section 7. On the schematic, the worst trimmed error over the four corners and ten mismatch samples fell to 1.05% (high band) and 0.58% (low band).

7. A bias that holds gm
-----------------------

Two ways of holding M1's gm from the trim point to every supply and temperature were tried, with a budget of 8% at a fixed process and mismatch draw.

- A cascoded nMOS constant-gm reference at M1's current density, with vbias taken from its unit device and M2's gate left on VDD. The pMOS mirror's output follows the supply (1 um devices run at about 0.15 /V here), so the reference current still fell 4.9% for 10% less supply. gm moved -8.7% at ss_cold and the core drew 8.96 mA at ff, 85 C and 1.32 V. Even with an ideal reference this way leaves -5.3% at ss_cold from M1's own drain-induced barrier lowering, and tilting gm down at 85 C to hold the ff current under 7.5 mA pushes ss_hot to -8 to -9.5%. It was not used.
- A replica loop (the committed bias). Two branches copy the cascode, each an M2 copy with its gate on VDD over an M1 copy, so their drains follow the supply as M1's does. An error amplifier makes the two branch currents equal, and the degeneration of the wide branch then sets the gm of the replica finger, and with it M1's. gm now moves between -4.4% (ss_hot) and +2.1% (ff_cold), and the core draws 7.35 mA at ff, 85 C and 1.32 V.

Four failures were met on the way to the replica loop and fixed:

- An amplifier load of 0.5/2 um with its tail mirrored from vbias gave a second stable state at tt, with vbias at 1.08 V and M1 at 34 mA, because the load could not sink the tail. The tail now comes from a resistor and the load is 3/2 um; the bias_states bench finds exactly one state at every corner and sample.
- A 0.3/8 um start-up pull-up with a 1 um follower and 20 uA of tail released vbias at 0.24-0.38 V, and the core took 2.07 us to settle at ss_hot. A 1/2 um pull-up, a 4 um follower and a 70 uA tail bring it to 1.5 us; the gate's 11 pF charging through 20 kohm sets the floor near 1.1 us.
- The degenerated device at 0.13 um let the resistor's corners move gm by 1.11 times at ff, which put ff at 85 C and 1.32 V at 7.6 mA. At 0.2 um the spread is 1.09 times, with a -3% tilt at 85 C.
- M2 copies at 0.13 um gave a gm spread of 6.3% (one sigma) over mismatch, because the kit draws each short device's length on its own. At 0.3 um the spread is 3.3%.

One operating point (ss_cold, mismatch sample 4) settled with the gate node at -1e13 V, since its only DC path is the 20 kohm feed. The simulator option rshunt = 1e12 in signoff/duet.toml fixes it and changes no figure measurably.

8. MIM larger than the kit allows
---------------------------------

The decoupling was drawn first as ten MIMs of 81.6 um, and the kit's DRC deck refused each (MIM.g, at most 5625 um2). Fix: twelve MIMs of 74.5 um, still 99.9 pF.

9. Match off centre on the extracted core
-----------------------------------------

With the first drawn core in the LNA, the trim search failed at tt because even gate-source code 15 left the 5.25 GHz minimum above its centre. At codes 8 and 8 the minimum lay at 5.77 GHz on the extraction against 5.27 GHz on the schematic, while the 2.45 GHz minimum moved only from 2.466 to 2.472 GHz. Cause: the extraction writes each RF finger as its own device with pre_layout = 0, and one 20 um RF cell then shows 20 fF of gate capacitance and 11 fF gate to drain against 29 fF and 19 fF in the schematic's cell. The extracted wiring gives back only part of it (55 fF gate to source and 68 fF gate to ground). The input's real part at 5.25 GHz also fell from 39 to 34 ohm and rises steeply with frequency, so the minimum sits well above the frequency where the reactance crosses zero. Three re-centrings were tried on the extracted netlist:

- More fixed gate-source capacitance alone (up to 125 fF more, Ls of 0.5 nH). The minimum moved only 2%, then jumped by 9% within one 25 fF step as the dip flattened to -13.5 dB, so a trim step could not place it within 2%.
- Ls of 0.8 nH with 375 fF more gate-source capacitance and a smaller C2. Both minima reached their centres, but the two banks then moved both minima almost alike (the secondary bank moved the 5.25 GHz minimum 0.64% a code and the 2.45 GHz minimum 0.57%), and the search failed at tt and ss_hot.
- Lg raised from 3.3 to 4.1 nH, Ls from 0.5 to 0.6 nH, and C2 reduced from 22.07 to 20.3 um square (the committed values). The longer primary brings the 5.25 GHz minimum down without more gate capacitance, and the larger Ls raises the real part. The dips are -18 dB deep, and at that point the search reached codes between 4 and 13 at every corner and every trimmed part of the signoff run lay within 1.13% of its centre.

10. Gate-source bank out of range at a crossing
-----------------------------------------------

With ss transistors and MIM and rppd at bcs (-40 C, 1.08 V, trimmed at 1.2 V and 27 C), the search failed because even gate-source code 15 left the 5.25 GHz minimum at 5.2565 GHz, 0.12% above its centre, with the secondary code at 11. Cause: the bcs MIM lifts both minima by about 5%, and the secondary bank's pull on the 5.25 GHz minimum leaves the gate-source bank short at its top end. Fix: the fixed gate-source MIM was raised from 20 to 56 fF (3.68 by 10.1 um), which moves every corner's code down by three to four steps. The search now ends between gate-source codes 1 and 9 at every corner and crossing, and the worst trimmed error over the samples at ss_hot and ss_cold is 1.08%.

11. Gate-source range with mismatch at the ss and bcs corner
------------------------------------------------------------

With the corner of section 10 kept in CI with ten mismatch samples, two samples (2 and 9) still left the search out of range: even gate-source code 15 left the 5.25 GHz minimum at 5.2652 and 5.2709 GHz, with the secondary code at 9. The other eight trimmed to within 0.51% (low band) and 0.99% (high band). Cause: the two banks move the 5.25 GHz minimum almost alike (the secondary bank 0.64% a code, the gate-source bank 0.35%), so the secondary codes and gate-source codes of the samples trade off about 1 against 2.5 (12 and 8, 11 and 11, 10 and 13), and a sample whose secondary code falls to 9 needs more than code 15. Over every corner and sample of the same run the gate-source codes spanned 0 to above 15, so moving the fixed MIM again only shifts the miss to ff transistors with wcs MIM.

One attempt was made: the gate-source unit was raised from 3.46 to 3.9 um square, with the fixed MIM back at 20 fF, to widen the range by a quarter. The wider bank ran into M1's column in the layout and shorted gate, src and vss, so it was withdrawn. A wider bank needs the cascode moved to the right, or a fifth bit.

The second attempt changed the trim procedure instead of the circuit. A bank that runs out of range now stays at its end code, and once the coordinate search ends the other bank is stepped one code at a time towards the stranded centre, with the first bank re-trimmed at each step. Of the pairs measured on both bands, the one with the smallest worse error is kept. Because the two banks move both minima almost alike, one secondary code buys back about two gate-source codes at a cost of about 0.6% on the 2.45 GHz minimum, which the 2% row leaves room for. Samples 2 and 9 now trim to secondary 10 and gate-source 12, and the corner's worst errors over its ten samples are 0.51% (low band) and 0.99% (high band), from `signoff sim signoff/duet.toml rf --corner x_ss_cap_bcs --samples 10` on the extracted core. The same run at tt and ss_hot with ten samples each chose the same codes as before for every sample. A search that still cannot bracket a centre now names the nearest pair it met, and the rf bench measures the part there, so a part out of range shows its residual error instead of no figures, and the project's trim_accepted row fails it whatever that error is.

The range is marginal at the other end too. A layout change that only moved the bias's channel tracks (each net listed once in the two-row channel, where vss and vdd had taken two track slots) shifted the extraction enough that, in CI, two of the 40 samples at the locked corners ran out at gate-source code 0 (ss_hot sample 5 left the 5.25 GHz minimum at 5.2466 GHz with the secondary code at 6), and the x_ss_cap_bcs corner lost three samples instead of two. The change was reverted at the time. It was made again with the staggered match of section 14, whose banks keep two codes of range at each end, and the channel now lists each net once.

12. Match model off by 5.5% in the high band
--------------------------------------------

The first model took the core as a two-port at its gate and source, with the out node loaded by the tank as in the LNA, and read Cgs, the gate's capacitance to ground and gm at each band centre. At tt on the extracted core it missed the transistors' 2.45 GHz minimum by 1.0% and their 5.25 GHz minimum by 5.5% (4.86 against 5.14 GHz). Cause: in the 5.25 GHz band state the tank resonates at the band centre, so the Miller path from gate to out changes fast with frequency. The gate-source capacitance read at the centre was 739 fF against 635 fF at 4.7 GHz, and a constant capacitance could not stand for it over the sweep. Fix: the core is taken as G + jwC at four ports (gate, src, out and sec) with the out port held, and the tank and mixer load are part of the model's network, so the resonance is solved rather than frozen. The model then lies within 0.25% of the transistors at every corner (model bench, `signoff sim signoff/duet.toml model`).

13. Trim search over its sweep budget
-------------------------------------

The trim search of section 11 took 7 to 37 sweeps a part in the sign-off run, against a budget of 16. Cause: each re-trim bisected its bank over codes 0 to 15 again, and with the banks as measured (a secondary code moves the 2.45 GHz minimum by 0.59% and the 5.25 GHz one by 0.57%, a gate-source code by 0.30% and 0.41%) each round of the coordinate search closed only 29% of the gap to the pair that centres both minima, and about three pairs along a diagonal could end it. On linear models of those banks (tests/test_trim.py, 169 parts whose centring pair lies anywhere in codes 2 to 13), the search took up to 27 sweeps and ended more than one code from the centring pair on 120 parts; on banks that act 1.5 times as much on their own band as on the other it took up to 35. Fix: each bank trim steps to the code that its measured shift per code predicts instead of bisecting, and after the first round each band's minimum is fitted as a plane in both codes. Of the pairs within one code of where both planes meet their centres, the one they predict best is swept on both bands and kept once the refitted planes still predict it best. On the same models the search takes at most 15 sweeps a part (10.1 to 10.7 on average), ends within one code of the centring pair on every part, and its worse trimmed error is no larger than before (0.21% at most with the measured banks). It has not yet been run in a sign-off.

14. Banks that did not act independently
----------------------------------------

On the signed-off core one secondary code moved the 5.25 GHz minimum 0.63% and one gate-source code 0.71% at mid-scale (model bench, codes 7 and 9, tt), so the 5.25 GHz minimum followed the secondary bank almost as much as its own (ratio 1.13) and the codes of the mismatch samples wandered along a valley of the trim map. Cause: with the 10 pF DC block the gate loop (DC block, Lg + Ls and the gate-source total in series) and the secondary sat at 3.09 and 3.05 GHz, tuned synchronously. Lower Lg with more gate-source capacitance, a larger gate-source bank and less capacitance from gate to ground were tried on the model first (Tuning study, section 2). Each raised one ratio at the cost of the other, and the ratio at ff_cold stayed under 1.5. The DC block is in series with the gate loop, and a smaller one tunes the loop up without touching M1. Fix: a 2.2 pF DC block, which puts the gate loop at 3.12 GHz against the secondary's 2.93 GHz (model at tt), with the bank units enlarged for range (section 16).

15. Even bank steps withdrawn
-----------------------------

The binary banks step unevenly: on the signed-off core the gate-source bank moved the 5.25 GHz minimum 0.42% from code 0 to 1 and 1.23% from code 7 to 8. A MIM from each switch gate to vss (50 fF per unit) was added, because an off switch's gate, fed only through the pin's 1 kohm driver, follows the RF through its overlap, and on the bank alone this made the steps even. In the core the steps stayed uneven (0.24% and 0.70% on the schematic), since each bit's own fixed parasitics on its switch node remain. The model study with the evened steps gave lower ratios (1.21 to 1.41 in the 2.45 GHz band for the 4 pF DC block against 1.75 to 1.76 without) and left the gate-source bank with too little reach at ff_cold. The MIMs were withdrawn. The search copes with the uneven steps (section 13), and the largest step sets the worst quantisation error (half of about 1.1% in the 5.25 GHz band).

16. Gate-source range against the 2.45 GHz ratio
------------------------------------------------

With the 3 pF DC block and 24 fF gate-source units, the rf bench at the test floor's conditions trimmed the gate-source bank to code 5 at ss_hot and ss_cold and to code 15 at the x_ss_cap_bcs corner, without mismatch, which leaves no code to spare. Cause: the MIM corner alone moves the 5.25 GHz minimum by about 4.7% each way, and the bank's step (about 0.9% a code at mid-scale, less towards code 15) spread the corners over ten codes. Units of 32 fF brought the codes within 4 to 11 but lowered ratio_low to 1.39-1.41, because the larger bank also pulls the 2.45 GHz minimum. Fix: 38 fF gate-source units, 34 fF secondary units (from 27 fF), which restore the 2.45 GHz ratio, and the 2.2 pF DC block, which raises both ratios together. On the extracted core without mismatch the ratios are 1.88 to 1.91 and 1.64 to 1.77, and the codes lie within 3 to 11 (`signoff sim signoff/duet.toml rf model --corner tt,ss_hot,ss_cold,ff_cold,x_ss_cap_bcs --samples 0`).


17. Gain step over its window
-----------------------------

The first gain step kept six cascode cells on mid and steered four of them to vdd in low gain (a 67% steer, 0.13 um cells, 1 pF on each gate line). The step was 10.1 dB at 2.45 GHz and 11.2 dB at 5.25 GHz at tt (schematic, codes 8), against a window of 8 to 10 dB. Cause: the step runs 0.6 to 1.6 dB above the width ratio, because the feedback from out through mid to the gate changes with the state (section 19). Fix: five cells on mid, three of them steered (a 60% steer), which gives 8.3 to 8.8 dB at 2.45 GHz and 9.2 to 9.7 dB at 5.25 GHz over the corners on the schematic.

18. Vds1 under 0.3 V at the slow corner with bcs passives
---------------------------------------------------------

With 0.13 um cascode cells M1's drain sat at 0.291 V at ss, 1.08 V and -40 C with bcs MIM and rppd (rf bench, schematic), against the plan's 0.3 V. Cause: M2's gate is on VDD, so Vds1 is VDD less M2's Vgs, and the kit's threshold falls from 0.13 um on. Fix: cascode cells 0.16 um long, which give 0.312 V there. 0.18 um cells give 0.322 V but move the 5.25 GHz minimum down 0.6% at codes 8, which costs a gate-source code of range.

19. The 5.25 GHz match moves in low gain
----------------------------------------

With the width on mid the same in both gain states, the 5.25 GHz S11 minimum still moves up 2.1 to 3.5% in low gain at the high-gain codes (rf bench, schematic, every corner; 3.0% on the extracted core at tt), against the project budget of 0.3%. The 2.45 GHz minimum moves 0.07 to 0.6%. Cause: a cascode cell's intrinsic gain is only about 23, so the out swing sets much of mid's swing, and M1's 154 fF from gate to drain carries it back to the gate. Low gain cuts the out swing by about 9 dB and moves three of the five cells off out, so this feedback nearly vanishes. The review's case (W1) counted only mid's admittance. Four attempts did not reach the budget at every corner:

- Gate-line MIMs of 3 pF instead of 2 pF (three steering segments) took the move at codes 8 and tt from 1.59 to 1.45%. Even with ideal gate grounds it stays 1.9%.
- Cascode cells of 0.18 and 0.25 um changed nothing, since the intrinsic gain is nearly the same from 0.13 to 0.35 um.
- A fixed gate-source capacitor cannot correct both bands: the two moves need a ratio of about 6 between them, and a gate-source capacitor gives about 2.3.
- A capacitor of about 12 fF from the gate to out, switched in by a pMOS on out in low gain, restores the lost feedback at tt (both moves within 0.3% over ten mismatch samples), but not over corners. It leaves 0.39 and 0.73% at ss_cold, because the capacitance that nulls the move ranges from 0.78 to 1.07 times its size between ss_cold and ff_cold while the budget allows about 10%: the capacitor follows the out swing but not mid's share of it. Its switch junction on out also clamps out's upward swing, and the high-gain input compression point fell from -10.5 to -11.7 dBm at tt. A split of two MIMs about an nMOS switch spread as far over corners and took the gate-source code to 1 at tt. Both were withdrawn.

The design keeps the segmented cascode without compensation. S11 in low gain stays under -14 dB over both bands at every corner, since the 5.25 GHz dip deepens as it moves, and the rows lowgain_move_low and lowgain_move_high stay open with their figures.

20. Low-gain compression short of its step
------------------------------------------

The input 1 dB compression point rises only 5.4 to 5.6 dB from high to low gain at tt (compression bench, schematic: -10.5 and -5.1 dBm), against the project budget of 6 dB. Cause: in low gain the compression is set by M1's gate swing, not by the cascode or the banks (0.84 dB at -6 dBm at codes 8), so the step of the output swing does not carry over to the input. Cascode cells of 0.18 um gave 5.51 dB, cells of 24 um 5.75 dB and cells of 30 um 5.83 dB. The row compression_step stays open with its figure.

21. Cascode cells of two lengths on one guard ring
--------------------------------------------------

With M2's cells at 0.16 um placed on M1's shared guard ring as before, DRC found contact-bar length and space errors all along the shared edge. Cause: the RF cells of the two lengths place their guard-ring contacts differently, so the overlapped rings no longer coincide. Fix: M2's column keeps 0.5 um from M1's, each with its own ring.

22. Six gate lines that did not fit
-----------------------------------

Three steering segments, each with two gate lines, a driver and a 2 pF MIM on each line, needed about 8000 um2 of MIM beside the cascode, where the band bank, the band driver's bleed resistor and trim_sec leave room for two such MIMs. Fix: one steered group of three cell pairs on two gate lines, each with its own driver and a 1.9 pF MIM laid over the drivers. On the schematic at tt this moves the 5.25 GHz minimum's low-gain shift from 3.17 to 3.46% and the steps from 8.56 and 9.51 dB to 8.40 and 9.33 dB, with the high-gain figures within 0.1 dB.

23. Bias rows that shorted the supplies
---------------------------------------

Adding the enable devices to the bias rows gave the channel three more nets, and LVS found vdd and vss shorted. Cause: the channel's left-end ties moved left by a track each, and vdd's tie landed on the Metal3 link that takes vss to the decoupling. Fix: the bias is drawn 2 um further right (x = 14 um).

24. Off RF cells that stalled the transient
-------------------------------------------

With the steered cascode cells on the kit's RF model, the function bench on the extracted core took 15 minutes at ff_cold and timed out after 30 minutes at ss_cold, against under 3 minutes before the gain step, and the power-down bench stalled about 100 ns after its supply ramp on the schematic. Cause: in either gain state three of the cells are off, and the RF model's gate network on a cell with no channel made ngspice take 16,090 time points where 3,833 had served (ff_cold, first tone, 5,956 of them rejected). Clearing rfmode on those six fingers alone gave 3,821. Fix: the steered cells are drawn as RF cells with rfmode = 0, so the extraction writes them as plain devices, and the schematic does the same. At tt on the extraction this gives 0.13 dB less noise figure over 5.15-5.35 GHz and a gain step 0.4 dB smaller at 5.25 GHz than the RF model. The function bench takes 3 minutes at ss_cold.

25. Power-down bench too slow for the extracted core
----------------------------------------------------

The power-down bench ran for more than 14 minutes at tt on the extracted core. Cause: an idle pulse source with a 2 ns period held every transient at about 0.23 ns a step (40,280 points in the first run of 9 us), and the wake-up gain was followed by a continuous tone. Fix: the idle source has a period of 2 s, the wake-up gain is read from 12-period bursts every 80 ns, the windows are shorter and the events come 1 us sooner. The bench takes 2.8 minutes at tt on the extraction, with the figures within 0.01 uA and 1 ns of the first version on the schematic, except the wake-up gain bound, which moved from 0.23 to 0.16 us because it now ends with a burst.

26. Own-to-other ratio of the 5.25 GHz band under 1.5 with the gain step
------------------------------------------------------------------------

With the segmented cascode the model bench gave ratio_high 1.45 at ff_cold and 1.52 at the slow corner with bcs passives on the extracted core, against 1.58 and 1.62 before, and the 5.25 GHz minimum at codes 8 sat 0.8% lower at tt. Cause: the cascode of the gain step adds gate-source capacitance through M1's Miller share, which tunes the gate loop down towards the secondary and weakens the stagger. Fix: the fixed gate-source MIM is 3.68 by 3.5 um (19 fF) instead of 3.68 by 9.25 um (51 fF). A first step to 36 fF gave 1.49 at ff_cold. With 19 fF the ratios are 1.53 (ff_cold) and 1.61, and the trimmed codes keep at least four codes to either end at ss_hot and ff_cold (model and rf benches, extracted core, no mismatch).

27. Mode faults that never reached the simulation
-------------------------------------------------

The first patches of the two mode faults changed only the schematic (bias.sp and cascode.sp). In the sign-off run the faulty power-down gave 1.84 uA, the product's own figure, and the gain-step fault voided the rf bench, which could not find M1's drain in the netlist. Cause: duet_core is drawn, so signoff simulates its extraction from the unchanged GDS, and the patched schematic only broke the layout-to-schematic naming. Fix: each patch makes the slip in the schematic and in the layout script alike, and its [[fault]] entry rebuilds the layout (build = "make layout"). On patched copies the off current is 17.2 uA at tt and the step at 2.45 GHz -3.4 dB (extracted core).

28. Two fault builds that deleted each other's file
---------------------------------------------------

In a rehearsal of CI at b7b44fe the gain-step fault was not judged: its build (make layout in signoff's copy of the project) stopped in the kit's cell library, which could not delete /tmp/rfnmos_code_pre.py. Cause: the library writes each preprocessed cell module to the temporary folder under a fixed name and deletes it after loading, and signoff builds the two mode faults' layouts at the same time, each in its own copy, so one build deleted the file the other was loading. The CI run at 474b3bd had passed only because the two builds missed each other. Fix: the layout script loads the kit's library with a temporary folder of its own run (a first fix set TMPDIR in the Makefile, which left the script unsafe when run any other way). Twelve drawings in rounds of four at once passed on this machine with and without the fix, so the race was not reproduced on demand; strace shows the library now writing and deleting its modules in the run's own folder.

29. Bank switches loaded through a strong pin driver
----------------------------------------------------

With every control pin driven through 30 or 100 ohm instead of 1 kohm, the worst noise figure over 5.15-5.35 GHz reached 5.68 dB at ss_hot against 5.5 dB, the 5.25 GHz minimum stayed 15.4% off after trim at ff_cold and ss/bcs, and at ss/bcs through 100 ohm the search ended out of range (rf bench with each part trimmed through the same drive, extracted core, no samples). Cause: each bank switch's gate was its pin. In trim_gs an on switch's channel sits at M1's source, so the switch's gate capacitance (184 um in bit 3) hung from the source to ground through whatever drove the pin. Through 1 kohm the gate followed the source at 5 GHz, and through tens of ohms it became a lossy shunt that moved the 5.25 GHz minimum beyond the bank's reach and added the driver's noise at the source. Fix: each switch of trim_gs, trim_sec and the band switch has 20 squares of rppd (about 5 kohm) in its gate inside the core. In the sign-off run at c07b8c8 the search then picks the same codes through 30 ohm, 100 ohm and 1 kohm at every corner but ss/bcs, where it ends one secondary code lower through the two strong drives, and at the same codes the noise figures move by 0.01 dB or less.

The gate resistors also took away the share of gate capacitance that each gate-source code used to add from source to ground, so the model bench's ratio_high fell from 1.53 to 1.39 at ff_cold (1.46 at ss/bcs). Four changes were tried on the extracted core before the fix, each without samples. Gate-source units of 5.25 um with their switches 10% wider gave 1.44 and lowered ratio_low to 1.60, and the same units with the old switches gave 1.45 and 1.58. Switches 25% narrower gave 1.43. A DC block of 1.9 pF gave 1.44 and 1.6 pF gave 1.48, and both raised the typical noise figure over 2.40-2.50 GHz over its 3.5 dB budget (3.56 and 3.71 dB). The tuning study's model, run on block simulations of the core with the gate resistors, then showed that the stagger at ff_cold follows the primary and C2 more than the banks. Fix: Lg of 3.9 nH (from 4.1 nH), C2's fixed MIM 6% larger (21.16 um) and the fixed gate-source MIM at 39 fF (3.68 by 7 um, from 19 fF), which keeps the gate-source codes near where they were. The ratios are then at least 2.02 and 1.72 over the five corners (model bench, sign-off run at c07b8c8), and the trimmed codes of the nominal parts and their mismatch samples lie within 3 to 11 (secondary) and 4 to 11 (gate-source).
