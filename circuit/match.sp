* ----------------------------------------------------------------------------
* match.sp  dual-resonant transformer input match
* ----------------------------------------------------------------------------

.subckt match rf_in gate sec vss

* DC block: 2.2 pF, in series with the gate loop
* It tunes the gate loop above the secondary, so that each bank moves its own
* band's minimum at least 1.5 times as far as the other band's.
XCdc    rf_in  pri    cap_cmim w=38.3u l=38.3u

* Lg 4.1 nH, L2 3 nH, k = 0.6
* The extracted core has less gate capacitance than the schematic's RF
* model. A longer primary brings the 5.25 GHz minimum back down; more gate
* capacitance would do so too, but it lowers the input's real part and
* flattens that minimum.
Xtx     pri    gate   sec    vss    transformer lp=4.1n ls=3n k=0.6

* C2: fixed part; trim_sec adds about 0.35 pF at mid-scale
XC2     sec    vss    cap_cmim w=20.55u l=20.55u
.ends match
