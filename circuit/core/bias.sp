* ----------------------------------------------------------------------------
* bias.sp  constant-gm reference and M1 replica bias
* ----------------------------------------------------------------------------

.subckt bias vbias vdd vss

* reference: MP2 is four times MP1, 1 um long to keep DIBL out of the loop
* MP2 sits in its own well tied to its source, so no body effect spoils the gm.
XMp1    pa     pa     vdd    vdd    sg13_lv_pmos w=40u l=1u ng=4
XMp2    nb     pa     ps     ps     sg13_lv_pmos w=160u l=1u ng=16
XRref   vdd    ps     vss    rppd w=1u l=5u b=0
XMn1    nb     nb     vss    vss    sg13_lv_nmos w=20u l=1u ng=2
XMn2    pa     nb     vss    vss    sg13_lv_nmos w=20u l=1u ng=2

* start-up: nst stays high, and XMs1 pulls pa down, until the loop conducts
XMs1    pa     nst    vss    vss    sg13_lv_nmos w=1u l=0.13u ng=1
XMs2    nst    nb     vss    vss    sg13_lv_nmos w=4u l=1u ng=1
XMs3    nst    vss    vdd    vdd    sg13_lv_pmos w=0.3u l=8u ng=1

* replica: one of M1's 10 um fingers at twice the reference current
XMp3    vbias  pa     vdd    vdd    sg13_lv_pmos w=80u l=1u ng=8
XMr     vbias  vbias  vss    vss    sg13_lv_nmos w=10u l=0.13u ng=1

* filter
XCf     vbias  vss    cap_cmim w=20u l=20u

* wiring
XCw1    vbias  vss    cparasitic c=10f
.ends bias
