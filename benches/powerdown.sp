* duet powerdown bench
* ----------------------------------------------------------------------------
* powerdown.sp  off current, off and wake-up times, S11 with EN low
* ----------------------------------------------------------------------------

.include ../circuit/duet_lna.sp
.include fixture.sp
.param band=1 sec=8 gs=8 en=1 gain=1

* tone port: the carrier gated by envelopes, so that the steps grow again
* when the tone is off (two cancelling sine sources leave a residue that
* holds the step at the tone's); the second envelope gives the wake-up bursts
Bport   src      0      v = (v(envelope) + v(bursts))*v(carrier)
Venv    envelope 0      dc 0
Vburst  bursts   0      dc 0 pulse(0 0 1 1n 1n 1n 2)
Vcar    carrier  0      dc 0 sin(0 1 2.45g)
Renv    envelope 0      1k
Rburst  bursts   0      1k
Rcar    carrier  0      1k
Rin     src      rf_in  50

.save v(vdd) v(en) v(src) v(rf_in) v(rf_out) vsup#branch l.xdut.xll.l1#branch

.control
let vfinal = @vsup[dc]
let vhalf  = 0.5*vfinal
let rloss  = @r.xdut.xll.r2[resistance]
alter vsup dc=0
alter @vsup[pwl] = [ 0 0 10n $&vfinal ]

* EN falls at 2 us and rises at 4.5 us
let tfall     = 2u
let trise     = 4.5u
let tfall_end = tfall + 1n
let trise_end = trise + 1n
let tstop     = 7u

* -40 dBm available from 50 ohm
let vtone  = 6.325m
let points = 32

* averaging windows
let on_from   = tfall - 0.5u
let off_from  = trise - 1u
let off_mid   = trise - 0.5u
let wake_from = tstop - 0.5u

* 2.45 GHz: a reference burst of 24 periods in the settled on state, read
* over its last 12; then a tone from 15 ns before EN rises, S11 read over the
* 24 periods that end 1 ns before it
let freq_low    = 2.45e9
let period_low  = 1/freq_low
let step_low    = period_low/points
let burst_end   = tfall - 20n
let burst_start = burst_end - 24*period_low
let burst_on    = burst_start + 10p
let burst_off   = burst_end + 10p
let ref_from    = burst_end - 12*period_low
let tone_start  = trise - 15n
let tone_on     = tone_start + 10p
let tone_off    = trise + 10p
let s11_to      = trise - 1n
let s11_from    = s11_to - 24*period_low

* wake-up: bursts of 12 periods every 80 ns from EN rising, each read over
* its last 6, since a continuous tone took most of the bench's time on the
* extracted core; the wake-up is then bounded from above by 80 ns
let burst_length = 12*period_low
let burst_period = 80n
let burst_read   = 6*period_low

* 5.25 GHz: a tone from 10 ns before EN would rise, S11 read over the 30
* periods that end 1 ns before it
let freq_high   = 5.25e9
let period_high = 1/freq_high
let step_high   = period_high/points
let high_start  = trise - 10n
let high_on     = high_start + 10p
let high_from   = s11_to - 30*period_high

* ----------------------------------------------------------------------------
* Currents, without a tone
* ----------------------------------------------------------------------------

alter @vcar[sin] = [ 0 0 $&freq_low ]
alter @ven[pwl] = [ 0 $&vfinal $&tfall $&vfinal $&tfall_end 0 $&trise 0 $&trise_end $&vfinal ]
tran 2n $&tstop 0 2n

* core current at LL, as in the startup bench
let icore = 1e3*(l.xdut.xll.l1#branch + (v(vdd) - v(rf_out))/rloss)
let isup  = -1e6*vsup#branch
meas tran core_on avg icore from=$&on_from to=$&tfall
meas tran core_wake avg icore from=$&wake_from to=$&tstop
meas tran supply_off_early avg isup from=$&off_from to=$&off_mid
meas tran supply_off avg isup from=$&off_mid to=$&trise
set core_on_ma = $&core_on
set core_wake_ma = $&core_wake
set off_low = $&supply_off
set off_low_early = $&supply_off_early

* A failed meas keeps the value set before it, so each crossing starts at 0
* and the run stops when one was not found.
let core_off    = 0
let core_settle = 0

* off: EN through half the supply to the core current under 1% of its on value
let core_off_level = 0.01*core_on
meas tran en_fall when v(en)=$&vhalf fall=1
meas tran core_off when icore=$&core_off_level fall=last from=$&tfall to=$&trise
let off_time = 1e6*(core_off - en_fall)
set off_time_us = $&off_time

* wake-up of the core current: within 5% of its settled value
let deviation = abs(icore/core_wake - 1)
meas tran en_rise when v(en)=$&vhalf rise=1
meas tran core_settle when deviation=0.05 cross=last from=$&trise to=$&tstop
if core_off le tfall
  echo "error: the core current did not fall under 1% of its on value"
  quit 1
end
if core_settle le trise
  echo "error: the core current did not settle after EN rose"
  quit 1
end
let wake_core = 1e6*(core_settle - en_rise)
set wake_core_us = $&wake_core
set en_rise_s = $&en_rise

* ----------------------------------------------------------------------------
* Wake-up gain and S11 at 2.45 GHz, band 1
* ----------------------------------------------------------------------------

* The gain is followed until the core current has settled within 5%. From
* then on M1's gm stays within about 5% of its settled value, and the gain
* within about 0.5 dB.
let span = 1e-6*$wake_core_us
if span gt 1.2u
  let span = 1.2u
end
let gain_stop = trise + span
set gain_stop_s = $&gain_stop

alter @vcar[sin] = [ 0 1 $&freq_low $&burst_start ]
alter @venv[pwl] = [ 0 0 $&burst_start 0 $&burst_on $&vtone $&burst_end $&vtone $&burst_off 0 $&tone_start 0 $&tone_on $&vtone $&trise $&vtone $&tone_off 0 ]
alter @vburst[pulse] = [ 0 $&vtone $&trise 10p 10p $&burst_length $&burst_period ]
tran $&step_low $gain_stop_s $&burst_start 10n
linearize v(src) v(rf_in) v(rf_out)
let t0 = time[0]

* settled gain and S11 with EN high
let first  = floor((ref_from - t0)/step_low + 0.5)
let last   = first + 12*points - 1
let phase  = 2*pi*freq_low*time[$&first,$&last]
let cosine = cos(phase)
let sine   = sin(phase)
let src_i  = mean(v(src)[$&first,$&last]*cosine)
let src_q  = mean(v(src)[$&first,$&last]*sine)
let in_i   = mean(v(rf_in)[$&first,$&last]*cosine)
let in_q   = mean(v(rf_in)[$&first,$&last]*sine)
let out_i  = mean(v(rf_out)[$&first,$&last]*cosine)
let out_q  = mean(v(rf_out)[$&first,$&last]*sine)
let gain_on = 10*log10((out_i^2 + out_q^2)/(in_i^2 + in_q^2))
let s11_on  = 10*log10(((2*in_i - src_i)^2 + (2*in_q - src_q)^2)/(src_i^2 + src_q^2))
set gain_on_db = $&gain_on
set s11_on_low = $&s11_on

* S11 with EN low
let first  = floor((s11_from - t0)/step_low + 0.5)
let last   = first + 24*points - 1
let phase  = 2*pi*freq_low*time[$&first,$&last]
let cosine = cos(phase)
let sine   = sin(phase)
let src_i  = mean(v(src)[$&first,$&last]*cosine)
let src_q  = mean(v(src)[$&first,$&last]*sine)
let in_i   = mean(v(rf_in)[$&first,$&last]*cosine)
let in_q   = mean(v(rf_in)[$&first,$&last]*sine)
let s11_off = 10*log10(((2*in_i - src_i)^2 + (2*in_q - src_q)^2)/(src_i^2 + src_q^2))
set s11_off_low = $&s11_off

* gain over each burst's last 6 periods; the wake-up ends with the last
* burst more than 1 dB from the settled gain
let read    = 6*points
let burst   = trise
let final   = length(time) - 1
let windows = 0
let outside = 0
let gain_end = $en_rise_s
while floor((burst + burst_length - t0)/step_low + 0.5) le final
  let first = floor((burst + burst_length - burst_read - t0)/step_low + 0.5)
  let last  = first + read - 1
  let phase = 2*pi*freq_low*time[$&first,$&last]
  let in_i  = mean(v(rf_in)[$&first,$&last]*cos(phase))
  let in_q  = mean(v(rf_in)[$&first,$&last]*sin(phase))
  let out_i = mean(v(rf_out)[$&first,$&last]*cos(phase))
  let out_q = mean(v(rf_out)[$&first,$&last]*sin(phase))
  let gain  = 10*log10((out_i^2 + out_q^2)/(in_i^2 + in_q^2))
  let outside = 0
  if abs(gain - gain_on) gt 1
    let gain_end = time[$&last]
    let outside = 1
  end
  let windows = windows + 1
  let burst = burst + burst_period
end
if windows lt 2
  echo "error: no gain windows after EN rises"
  quit 1
end
if outside gt 0
  echo "error: the gain is still more than 1 dB from its settled value"
  quit 1
end
let wake_gain = 1e6*(gain_end - $en_rise_s)
set wake_gain_us = $&wake_gain
set gain_last_db = $&gain

* ----------------------------------------------------------------------------
* Off current and S11 at 5.25 GHz, band 0
* ----------------------------------------------------------------------------

alter vband dc=0
alter @vcar[sin] = [ 0 1 $&freq_high $&high_start ]
alter @venv[pwl] = [ 0 0 $&high_start 0 $&high_on $&vtone ]
alter @vburst[pulse] = [ 0 0 $&trise 10p 10p $&burst_length $&burst_period ]
alter @ven[pwl] = [ 0 $&vfinal $&tfall $&vfinal $&tfall_end 0 ]
tran $&step_high $&trise $&off_from 10n

let isup = -1e6*vsup#branch
meas tran supply_off_high avg isup from=$&off_mid to=$&high_start
set off_high = $&supply_off_high

linearize v(src) v(rf_in)
let t0     = time[0]
let first  = floor((high_from - t0)/step_high + 0.5)
let last   = first + 30*points - 1
let phase  = 2*pi*freq_high*time[$&first,$&last]
let cosine = cos(phase)
let sine   = sin(phase)
let src_i  = mean(v(src)[$&first,$&last]*cosine)
let src_q  = mean(v(src)[$&first,$&last]*sine)
let in_i   = mean(v(rf_in)[$&first,$&last]*cosine)
let in_q   = mean(v(rf_in)[$&first,$&last]*sine)
let s11_off = 10*log10(((2*in_i - src_i)^2 + (2*in_q - src_q)^2)/(src_i^2 + src_q^2))
set s11_off_high = $&s11_off

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

compose off_both  values $off_low $off_high
compose wake_both values $wake_core_us $wake_gain_us
let off_ua  = vecmax(off_both)
let wake_us = vecmax(wake_both)
echo "core_on_ma = $core_on_ma"
echo "core_wake_ma = $core_wake_ma"
echo "off_early_low_ua = $off_low_early"
echo "off_low_ua = $off_low"
echo "off_high_ua = $off_high"
echo "off_ua = $&off_ua"
echo "off_us = $off_time_us"
echo "gain_on_db = $gain_on_db"
echo "gain_last_db = $gain_last_db"
echo "wake_core_us = $wake_core_us"
echo "wake_gain_us = $wake_gain_us"
echo "wake_us = $&wake_us"
echo "s11_on_245_db = $s11_on_low"
echo "s11_off_245_db = $s11_off_low"
echo "s11_off_525_db = $s11_off_high"
.endc
.end
