* ----------------------------------------------------------------------------
* cascode.sp  inductively degenerated cascode gain stage
* ----------------------------------------------------------------------------

.subckt cascode gate src out vbias gain vdd vss

* input device: 14 RF cells of two 10 um fingers, about 22 uA/um, gm near 64 mS
* The RF model puts a fixed 40 ohm of gate resistance in every instance, so
* M1 is split over m cells rather than drawn as one many-finger device.
XM1     mid    gate   src    vss    sg13_lv_nmos w=20u l=0.13u ng=2 m=14 rfmode=1

* gate feed: 77 squares, 20 kohm, adds under 0.1 dB of noise figure
XRfeed  vbias  gate   vss    rppd w=0.5u l=38.5u b=0

* ----------------------------------------------------------------------------
* Cascode and gain steering
* ----------------------------------------------------------------------------

* Five cells are on in either state, so mid sees the same width and M1 the
* same drain voltage. Low gain moves three of the five to vdd.
* The cells are 0.16 um long because the kit's threshold falls from 0.13 um
* on, which lifts Vds1 at ss, 1.08 V, -40 C with bcs passives from 0.291 to
* 0.312 V.
* The 5.25 GHz minimum still moves up 2-3.5% in low gain. A cell's
* intrinsic gain is only about 23, so the out swing sets much of mid's swing,
* and M1's gate-drain capacitance carries it to the gate. Low gain cuts the
* out swing by 9 dB.

* fixed part: two of the five cells, on out in both states
XM2     out    vdd    mid    vss    sg13_lv_nmos w=20u l=0.16u ng=2 m=2 rfmode=1

* steered part: three cells to out in high gain, their twins to vdd in low gain
* These cells are drawn as RF cells but simulated without the RF model. With
* its gate network on an off cell, ngspice takes four times the time steps and
* the function bench timed out at ss_cold. At tt the plain model gives 0.13 dB
* less noise figure at 5.25 GHz and a 0.4 dB smaller step there.
XM2s    out    gout   mid    vss    sg13_lv_nmos w=20u l=0.16u ng=2 m=3
XM2v    vdd    gvdd   mid    vss    sg13_lv_nmos w=20u l=0.16u ng=2 m=3

* gate drivers: rail to rail, so an on cell has the fixed part's Vgs
* Each gate line has its own driver, and no driver input sits on an RF gate
* net, because the extraction would give such a driver the RF model.
XMgp    gainb  gain   vdd    vdd    sg13_lv_pmos w=2u l=0.13u ng=1
XMgn    gainb  gain   vss    vss    sg13_lv_nmos w=1u l=0.13u ng=1
XMop    gout   gainb  vdd    vdd    sg13_lv_pmos w=2u l=0.13u ng=1
XMon    gout   gainb  vss    vss    sg13_lv_nmos w=1u l=0.13u ng=1
XMvp    gvdd   gain   vdd    vdd    sg13_lv_pmos w=2u l=0.13u ng=1
XMvn    gvdd   gain   vss    vss    sg13_lv_nmos w=1u l=0.13u ng=1

* RF grounds: 1.9 pF each, drawn over the drivers
* A driver's kilohms would leave the cascode gates floating at RF, and a
* cascode's gate impedance sets its output resistance at high frequency.
XCout   vss    gout   cap_cmim w=35.5u l=35.5u
XCvdd   vss    gvdd   cap_cmim w=35.5u l=35.5u

.ends cascode
