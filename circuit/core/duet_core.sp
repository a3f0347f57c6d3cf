* ----------------------------------------------------------------------------
* duet_core.sp  drawn core of the dual-band LNA
* ----------------------------------------------------------------------------

.subckt duet_core gate src out sec vdd vss band sec0 sec1 sec2 sec3 gs0 gs1 gs2 gs3
+       en gain
Xamp    gate   src    out    vbias  gain   vdd    vss    cascode
Xbias   vbias  en     vdd    vss    bias
Xgs     gate   src    gs0    gs1    gs2    gs3    vdd    vss    trim_gs
Xsec    sec    sec0   sec1   sec2   sec3   vdd    vss    trim_sec
Xband   out    band   vdd    vss    band_switch
Xdecap  vdd    vss    decap
.ends duet_core
