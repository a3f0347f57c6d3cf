* ----------------------------------------------------------------------------
* fixture.sp  common bench surroundings of the LNA
* ----------------------------------------------------------------------------

.include surroundings.sp

Xdut    rf_in  rf_out vdd    0      band   sec0   sec1   sec2   sec3
+       gs0    gs1    gs2    gs3    en     gain   duet_lna
