* ----------------------------------------------------------------------------
* trim_sec.sp  secondary trim capacitor bank, 4 bits
* ----------------------------------------------------------------------------

.subckt trim_sec sec sec0 sec1 sec2 sec3 vdd vss

* bit 0: 34 fF units; 10 um of switch per unit puts the MSB near 8 ohm
* off-state nodes are held at vss by 10 kohm so that none floats
* gates fed through about 5 kohm of rppd, so that no pin drive loads the bank
XC0a    sec    n0     cap_cmim w=4.74u l=4.74u
XS0     n0     g0     vss    vss    sg13_lv_nmos w=10u l=0.13u ng=2
XRg0    sec0   g0     vss    rppd w=0.5u l=10u b=0
XRb0    n0     vss    vss    rppd w=0.5u l=20u b=0

* bit 1
XC1a    sec    n1     cap_cmim w=4.74u l=4.74u
XC1b    sec    n1     cap_cmim w=4.74u l=4.74u
XS1     n1     g1     vss    vss    sg13_lv_nmos w=20u l=0.13u ng=4
XRg1    sec1   g1     vss    rppd w=0.5u l=10u b=0
XRb1    n1     vss    vss    rppd w=0.5u l=20u b=0

* bit 2
XC2a    sec    n2     cap_cmim w=4.74u l=4.74u
XC2b    sec    n2     cap_cmim w=4.74u l=4.74u
XC2c    sec    n2     cap_cmim w=4.74u l=4.74u
XC2d    sec    n2     cap_cmim w=4.74u l=4.74u
XS2     n2     g2     vss    vss    sg13_lv_nmos w=40u l=0.13u ng=8
XRg2    sec2   g2     vss    rppd w=0.5u l=10u b=0
XRb2    n2     vss    vss    rppd w=0.5u l=20u b=0

* bit 3
XC3a    sec    n3     cap_cmim w=4.74u l=4.74u
XC3b    sec    n3     cap_cmim w=4.74u l=4.74u
XC3c    sec    n3     cap_cmim w=4.74u l=4.74u
XC3d    sec    n3     cap_cmim w=4.74u l=4.74u
XC3e    sec    n3     cap_cmim w=4.74u l=4.74u
XC3f    sec    n3     cap_cmim w=4.74u l=4.74u
XC3g    sec    n3     cap_cmim w=4.74u l=4.74u
XC3h    sec    n3     cap_cmim w=4.74u l=4.74u
XS3     n3     g3     vss    vss    sg13_lv_nmos w=80u l=0.13u ng=16
XRg3    sec3   g3     vss    rppd w=0.5u l=10u b=0
XRb3    n3     vss    vss    rppd w=0.5u l=20u b=0

.ends trim_sec
