* ----------------------------------------------------------------------------
* coil.sp  lumped coil, Q of 10 at 2.45 and 5.25 GHz
* ----------------------------------------------------------------------------

* Rs = 0.1 L w1 w2 / (w1 + w2) and Rp = L (w1 + w2) / 0.1, with w1 and w2
* the band centres, put Q = 10 at both centres and 10.7 between them.
.param coil_rs_per_h = 1.049578e9
.param coil_rp_per_h = 4.838053e11

.subckt coil a b l=1n
L1      a      m      {l}
R1      m      b      {l*coil_rs_per_h}
R2      a      b      {l*coil_rp_per_h}
.ends coil
