* ----------------------------------------------------------------------------
* match.sp  dual-resonant transformer input match
* ----------------------------------------------------------------------------

.subckt match rf_in gate sec vss

* DC block: 2.2 pF, in series with the gate loop
* It tunes the gate loop above the secondary, so that each bank moves its own
* band's minimum at least 1.5 times as far as the other band's.
XCdc    rf_in  pri    cap_cmim w=38.3u l=38.3u

* Lg 3.9 nH, L2 3 nH, k = 0.6
* The short primary tunes the gate loop up and the large C2 tunes the
* secondary down. That stagger keeps the gate-source bank's move of the
* 5.25 GHz minimum 1.5 times the secondary bank's at ff, -40 C and bcs MIM.
Xtx     pri    gate   sec    vss    transformer lp=3.9n ls=3n k=0.6

* C2: fixed part; trim_sec adds about 0.35 pF at mid-scale
XC2     sec    vss    cap_cmim w=21.16u l=21.16u
.ends match
