* duet function bench
* ----------------------------------------------------------------------------
* function.sp  transient tone gain in both band states
* ----------------------------------------------------------------------------

.include ../circuit/duet_lna.sp
.include fixture.sp
.param band=1 sec=8 gs=8 en=1 gain=1

* -40 dBm available from 50 ohm
.param vtone=6.325m
Vin     src    0      dc 0 ac 1 sin(0 {vtone} 2.45g)
Rin     src    rf_in  50

.save v(rf_in) v(rf_out)

.control
let vtone = @vin[sin][1]

* 128 points a period hold the gear integration loss near 0.03 dB, where 64
* points lose about 0.1 dB against the ac gain.
let points = 128

* 2.45 GHz tone, band high
let freq = 2.45e9
ac lin 1 $&freq $&freq
let gain_low_ac_db = db(v(rf_out)/v(rf_in))
set gain_low_ac = $&gain_low_ac_db

let period = 1/freq
let tstart = 15*period
let tstop  = tstart + 14*period
let tstep  = period/points
tran $&tstep $&tstop $&tstart $&tstep

linearize v(rf_in) v(rf_out)
let last   = 14*points - 1
let phase  = 2*pi*freq*time[0,$&last]
let vin_i  = 2*mean(v(rf_in)[0,$&last]*cos(phase))
let vin_q  = 2*mean(v(rf_in)[0,$&last]*sin(phase))
let vout_i = 2*mean(v(rf_out)[0,$&last]*cos(phase))
let vout_q = 2*mean(v(rf_out)[0,$&last]*sin(phase))
let gain_low_db = 10*log10((vout_i^2 + vout_q^2)/(vin_i^2 + vin_q^2))
set gain_low = $&gain_low_db

* 5.25 GHz tone, band low
alter vband dc=0
let freq = 5.25e9
alter @vin[sin] = [ 0 $&vtone $&freq ]
ac lin 1 $&freq $&freq
let gain_high_ac_db = db(v(rf_out)/v(rf_in))
set gain_high_ac = $&gain_high_ac_db

let period = 1/freq
let tstart = 32*period
let tstop  = tstart + 30*period
let tstep  = period/points
tran $&tstep $&tstop $&tstart $&tstep

linearize v(rf_in) v(rf_out)
let last   = 30*points - 1
let phase  = 2*pi*freq*time[0,$&last]
let vin_i  = 2*mean(v(rf_in)[0,$&last]*cos(phase))
let vin_q  = 2*mean(v(rf_in)[0,$&last]*sin(phase))
let vout_i = 2*mean(v(rf_out)[0,$&last]*cos(phase))
let vout_q = 2*mean(v(rf_out)[0,$&last]*sin(phase))
let gain_high_db = 10*log10((vout_i^2 + vout_q^2)/(vin_i^2 + vin_q^2))
set gain_high = $&gain_high_db

* figures
compose gain_both values $gain_low $gain_high
let gain_min_db = vecmin(gain_both)
echo "gain_low_ac_db = $gain_low_ac"
echo "gain_high_ac_db = $gain_high_ac"
echo "gain_low_db = $gain_low"
echo "gain_high_db = $gain_high"
echo "gain_min_db = $&gain_min_db"
.endc
.end
