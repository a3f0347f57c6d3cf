* ----------------------------------------------------------------------------
* band_switch.sp  load tank band select, 2.45 GHz when band is high
* ----------------------------------------------------------------------------

.subckt band_switch out band vdd vss

* bank: 8 x 138 fF brings the tank from 5.25 to 2.45 GHz
XCb1    out    nb     cap_cmim w=9.6u l=9.6u
XCb2    out    nb     cap_cmim w=9.6u l=9.6u
XCb3    out    nb     cap_cmim w=9.6u l=9.6u
XCb4    out    nb     cap_cmim w=9.6u l=9.6u
XCb5    out    nb     cap_cmim w=9.6u l=9.6u
XCb6    out    nb     cap_cmim w=9.6u l=9.6u
XCb7    out    nb     cap_cmim w=9.6u l=9.6u
XCb8    out    nb     cap_cmim w=9.6u l=9.6u

* switch: 80 um keeps the off-state load near 45 fF, at about 8 ohm on
* gate fed through about 5 kohm of rppd, so that no pin drive loads out
XSw     nb     bandg  vss    vss    sg13_lv_nmos w=80u l=0.13u ng=16
XRg     band   bandg  vss    rppd w=0.5u l=10u b=0

* off state: nb is pulled to vdd to reverse-bias the switch junction
XMp     bandn  band   vdd    vdd    sg13_lv_pmos w=2u l=0.13u ng=1
XMn     bandn  band   vss    vss    sg13_lv_nmos w=1u l=0.13u ng=1
XRb     bandn  nb     vss    rppd w=0.5u l=40u b=0

.ends band_switch
