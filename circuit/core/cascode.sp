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
* on. At ss, 1.08 V, -40 C with bcs passives Vds1 is 0.312 V against 0.291 V
* at 0.13 um. Longer cells add gate capacitance on mid and move the 5.25 GHz
* match down (0.4% at 0.16 um, 0.5% at 0.18 um).

* fixed part: two cells that stay on out
XM2     out    vdd    mid    vss    sg13_lv_nmos w=20u l=0.16u ng=2 m=2 rfmode=1

* phase of the gain pin for the out-side gates
XMgp    gainb  gain   vdd    vdd    sg13_lv_pmos w=2u l=0.13u ng=1
XMgn    gainb  gain   vss    vss    sg13_lv_nmos w=1u l=0.13u ng=1

* steering segments
Xseg1   out    mid    gain   gainb  vdd    vss    cascode_segment
Xseg2   out    mid    gain   gainb  vdd    vss    cascode_segment
Xseg3   out    mid    gain   gainb  vdd    vss    cascode_segment

.ends cascode

* ----------------------------------------------------------------------------
* Steering segment
* ----------------------------------------------------------------------------

* Each gate line has its own driver and MIM, so no driver input sits on an
* RF gate net. The extraction would give such a driver the RF model.

.subckt cascode_segment out mid gain gainb vdd vss

* pair: one cell to out in high gain, its twin to vdd in low gain
XMout   out    gout   mid    vss    sg13_lv_nmos w=20u l=0.16u ng=2 m=1 rfmode=1
XMvdd   vdd    gvdd   mid    vss    sg13_lv_nmos w=20u l=0.16u ng=2 m=1 rfmode=1

* gate drivers: rail to rail, so an on cell has the fixed part's Vgs
XMop    gout   gainb  vdd    vdd    sg13_lv_pmos w=2u l=0.13u ng=1
XMon    gout   gainb  vss    vss    sg13_lv_nmos w=1u l=0.13u ng=1
XMvp    gvdd   gain   vdd    vdd    sg13_lv_pmos w=2u l=0.13u ng=1
XMvn    gvdd   gain   vss    vss    sg13_lv_nmos w=1u l=0.13u ng=1

* RF grounds: 2 pF is 15 ohm at 5.25 GHz against a cell's gate
* A driver's kilohms would leave the cascode gate floating at RF, and a
* cascode's gate impedance sets its output resistance at high frequency.
XCout   gout   vss    cap_cmim w=36.5u l=36.5u
XCvdd   gvdd   vss    cap_cmim w=36.5u l=36.5u

.ends cascode_segment
