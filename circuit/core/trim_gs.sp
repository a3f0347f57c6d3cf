* ----------------------------------------------------------------------------
* trim_gs.sp  gate-source trim capacitor bank, 4 bits
* ----------------------------------------------------------------------------

.subckt trim_gs gate src gs0 gs1 gs2 gs3 vdd vss

* fixed part of the gate-source total
XCfix   gate   src    cap_cmim w=3.68u l=7u

* bit 0: 38 fF units, each with 23 um of switch, keep every bit Q above 30 at 5.25 GHz
* Each switch's gate is fed through 20 squares of rppd (about 5 kohm). A pin
* driven hard would otherwise hold the gate still at RF, and the switch's gate
* capacitance would load M1's source through the driver.
XC0a    gate   n0     cap_cmim w=5u l=5u
XS0     n0     g0     src    vss    sg13_lv_nmos w=23u l=0.13u ng=2
XRg0    gs0    g0     vss    rppd w=0.5u l=10u b=0
XRb0    n0     vss    vss    rppd w=0.5u l=20u b=0

* bit 1
XC1a    gate   n1     cap_cmim w=5u l=5u
XC1b    gate   n1     cap_cmim w=5u l=5u
XS1     n1     g1     src    vss    sg13_lv_nmos w=46u l=0.13u ng=4
XRg1    gs1    g1     vss    rppd w=0.5u l=10u b=0
XRb1    n1     vss    vss    rppd w=0.5u l=20u b=0

* bit 2
XC2a    gate   n2     cap_cmim w=5u l=5u
XC2b    gate   n2     cap_cmim w=5u l=5u
XC2c    gate   n2     cap_cmim w=5u l=5u
XC2d    gate   n2     cap_cmim w=5u l=5u
XS2     n2     g2     src    vss    sg13_lv_nmos w=92u l=0.13u ng=8
XRg2    gs2    g2     vss    rppd w=0.5u l=10u b=0
XRb2    n2     vss    vss    rppd w=0.5u l=20u b=0

* bit 3
XC3a    gate   n3     cap_cmim w=5u l=5u
XC3b    gate   n3     cap_cmim w=5u l=5u
XC3c    gate   n3     cap_cmim w=5u l=5u
XC3d    gate   n3     cap_cmim w=5u l=5u
XC3e    gate   n3     cap_cmim w=5u l=5u
XC3f    gate   n3     cap_cmim w=5u l=5u
XC3g    gate   n3     cap_cmim w=5u l=5u
XC3h    gate   n3     cap_cmim w=5u l=5u
XS3     n3     g3     src    vss    sg13_lv_nmos w=184u l=0.13u ng=16
XRg3    gs3    g3     vss    rppd w=0.5u l=10u b=0
XRb3    n3     vss    vss    rppd w=0.5u l=20u b=0

.ends trim_gs
