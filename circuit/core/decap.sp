* ----------------------------------------------------------------------------
* decap.sp  supply decoupling with a separate damping leg
* ----------------------------------------------------------------------------

.subckt decap vdd vss

* main leg: 100 pF of MIM, about 6 mohm in series
* Each MIM is 74.5 um square, under the kit's 5625 um2 limit on one MIM (MIM.g).
XC1     vdd    vss    cap_cmim w=74.5u l=74.5u
XC2     vdd    vss    cap_cmim w=74.5u l=74.5u
XC3     vdd    vss    cap_cmim w=74.5u l=74.5u
XC4     vdd    vss    cap_cmim w=74.5u l=74.5u
XC5     vdd    vss    cap_cmim w=74.5u l=74.5u
XC6     vdd    vss    cap_cmim w=74.5u l=74.5u
XC7     vdd    vss    cap_cmim w=74.5u l=74.5u
XC8     vdd    vss    cap_cmim w=74.5u l=74.5u
XC9     vdd    vss    cap_cmim w=74.5u l=74.5u
XC10    vdd    vss    cap_cmim w=74.5u l=74.5u
XC11    vdd    vss    cap_cmim w=74.5u l=74.5u
XC12    vdd    vss    cap_cmim w=74.5u l=74.5u

* damping leg: about 3 ohm, near sqrt(1 nH / 100 pF), into 50 pF of gate oxide
* Series resistance is kept out of the main leg because it would lift the ripple at 2.45 GHz.
XRd     vdd    nd     vss    rppd w=60u l=0.5u b=0
XMd     vss    nd     vss    vss    sg13_lv_nmos w=3800u l=1u ng=380
.ends decap
