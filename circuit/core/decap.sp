* ----------------------------------------------------------------------------
* decap.sp  supply decoupling with a separate damping leg
* ----------------------------------------------------------------------------

.subckt decap vdd vss

* main leg: 100 pF of MIM, about 6 mohm in series
XC1     vdd    vss    cap_cmim w=81.6u l=81.6u
XC2     vdd    vss    cap_cmim w=81.6u l=81.6u
XC3     vdd    vss    cap_cmim w=81.6u l=81.6u
XC4     vdd    vss    cap_cmim w=81.6u l=81.6u
XC5     vdd    vss    cap_cmim w=81.6u l=81.6u
XC6     vdd    vss    cap_cmim w=81.6u l=81.6u
XC7     vdd    vss    cap_cmim w=81.6u l=81.6u
XC8     vdd    vss    cap_cmim w=81.6u l=81.6u
XC9     vdd    vss    cap_cmim w=81.6u l=81.6u
XC10    vdd    vss    cap_cmim w=81.6u l=81.6u

* damping leg: about 3 ohm, near sqrt(1 nH / 100 pF), into 50 pF of gate oxide
* Series resistance is kept out of the main leg because it would lift the ripple at 2.45 GHz.
XRd     vdd    nd     vss    rppd w=60u l=0.5u b=0
XMd     vss    nd     vss    vss    sg13_lv_nmos w=3800u l=1u ng=380
.ends decap
