* Duet bias loop bench
* ----------------------------------------------------------------------------
* bias_loop.sp  bias amplifier loop gain by Tian's double injection
* ----------------------------------------------------------------------------

* The loop closes inside the bias block, so this bench wires the blocks of
* duet_lna and duet_core itself, from their schematics, and opens the loop
* between bias_amp and bias_replica. The wiring must follow duet_lna.sp,
* duet_core.sp and bias.sp; the coil values and the surroundings are shared
* with them.

.include ../circuit/duet_lna.sp
.include ../circuit/core/cascode.sp
.include ../circuit/core/bias.sp
.include ../circuit/core/trim_gs.sp
.include ../circuit/core/trim_sec.sp
.include ../circuit/core/band_switch.sp
.include ../circuit/core/decap.sp
.include surroundings.sp
.param band=1 sec=8 gs=8 en=1 gain=1

* quiet input port
Rin     rf_in  0      50

* duet_lna with duet_core opened at vbias
Xmatch   rf_in  gate   sec    0      match
XLs      src    0      coil l={duet_ls}
XLL      vdd    rf_out coil l={duet_ll}
Xcas     gate   src    rf_out vbias  gain   vdd    0      cascode
Xgs      gate   src    gs0    gs1    gs2    gs3    vdd    0      trim_gs
Xsec     sec    sec0   sec1   sec2   sec3   vdd    0      trim_sec
Xband    rf_out band   vdd    0      band_switch
Xdecap   vdd    0      decap
Xenable  en     enb    vdd    0      bias_enable
Xreplica vbias  ma     mb     vdd    0      bias_replica
Xerr     ma     mb     drive  en     enb    vdd    0      bias_amp

* injection: series voltage, then shunt current, both zero at DC
Vz      vbias  drive  dc 0 ac 1
Iz      0      vbias  dc 0 ac 0

.control
op
let core_ma = 1e3*@n.xcas.xm1.nsg13_lv_nmos[ids]
echo "loop_core_ma = $&core_ma"

ac dec 40 1k 10g
let vdrive = v(drive)
let vload  = v(vbias)
alter vz acmag=0
alter iz acmag=1
ac dec 40 1k 10g
let iz2 = i(vz)

* Tv from the voltage run, Ti from the current run
let tv = -ac1.vdrive/ac1.vload
let ti = iz2/(1 - iz2)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop_fc when loop_db=0 fall=1
meas ac loop_phase find loop_deg at=loop_fc
let loop_dc_db = loop_db[0]
let loop_ugf_mhz = loop_fc/1e6
let loop_pm_deg = 180 + loop_phase
echo "loop_dc_db = $&loop_dc_db"
echo "loop_ugf_mhz = $&loop_ugf_mhz"
echo "loop_pm_deg = $&loop_pm_deg"
.endc
.end
