* ----------------------------------------------------------------------------
* cascode.sp  inductively degenerated cascode gain stage
* ----------------------------------------------------------------------------

.subckt cascode gate src out vbias gain vdd vss

* input device: 14 RF cells of two 10 um fingers, about 22 uA/um, gm near 64 mS
* The RF model puts a fixed 40 ohm of gate resistance in every instance, so
* M1 is split over m cells rather than drawn as one many-finger device.
XM1     mid    gate   src    vss    sg13_lv_nmos w=20u l=0.13u ng=2 m=14 rfmode=1

* cascode: 100 um keeps its drain near 70 fF and Vds1 above 0.3 V
XM2     out    vdd    mid    vss    sg13_lv_nmos w=20u l=0.13u ng=2 m=5 rfmode=1

* gate feed: 77 squares, 20 kohm, adds under 0.1 dB of noise figure
XRfeed  vbias  gate   vss    rppd w=0.5u l=38.5u b=0

.ends cascode
