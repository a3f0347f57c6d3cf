* ----------------------------------------------------------------------------
* duet_lna.sp  dual-band LNA top: match, coils and drawn core
* ----------------------------------------------------------------------------

.include coil.sp
.include transformer.sp
.include match.sp

* coils outside the match, also used by the bias loop bench
.param duet_ls=0.6n duet_ll=2.85n

.subckt duet_lna rf_in rf_out vdd vss band sec0 sec1 sec2 sec3 gs0 gs1 gs2 gs3
+       en gain
Xmatch  rf_in  gate   sec    vss    match
XLs     src    vss    coil l={duet_ls}
XLL     vdd    rf_out coil l={duet_ll}
Xcore   gate   src    rf_out sec    vdd    vss    band   sec0   sec1   sec2   sec3
+       gs0    gs1    gs2    gs3    en     gain   duet_core
.ends duet_lna
