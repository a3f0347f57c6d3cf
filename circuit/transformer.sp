* ----------------------------------------------------------------------------
* transformer.sp  lumped transformer of two coupled Q = 10 coils
* ----------------------------------------------------------------------------

* each winding is the lumped coil of coil.sp
.subckt transformer p1 p2 s1 s2 lp=3n ls=3n k=0.6
L1      p1     pm     {lp}
R1      pm     p2     {lp*coil_rs_per_h}
R2      p1     p2     {lp*coil_rp_per_h}
L2      s1     sm     {ls}
R3      sm     s2     {ls*coil_rs_per_h}
R4      s1     s2     {ls*coil_rp_per_h}
K1      L1     L2     {k}
.ends transformer
