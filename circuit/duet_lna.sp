* ----------------------------------------------------------------------------
* duet_lna.sp  dual-band LNA top: match, coils and drawn core
* ----------------------------------------------------------------------------

.include coil.sp
.include transformer.sp
.include match.sp

.subckt duet_lna rf_in rf_out vdd vss band sec0 sec1 sec2 sec3 gs0 gs1 gs2 gs3
Xmatch  rf_in  gate   sec    vss    match
XLs     src    vss    coil l=0.6n
XLL     vdd    rf_out coil l=2.85n
Xcore   gate   src    rf_out sec    vdd    vss    band   sec0   sec1   sec2   sec3
+       gs0    gs1    gs2    gs3    duet_core
.ends duet_lna
