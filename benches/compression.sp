* Duet LNA compression bench
* ----------------------------------------------------------------------------
* compression.sp  input 1 dB compression at 2.45 GHz, both gain states
* ----------------------------------------------------------------------------

.include ../circuit/duet_lna.sp
.include fixture.sp
.param band=1 sec=8 gs=8 en=1 gain=1

* staircase tone
* The available power starts at level_first and rises by level_step every
* level_periods periods after a lead of lead_periods. Each step falls on a
* zero crossing of the tone, so the source voltage never jumps.
.param freq          = 2.45e9
.param period        = {1/freq}
.param level_first   = -30
.param level_step    = 2
.param levels        = 1
.param level_periods = 6
.param lead_periods  = 8
.param level_time    = {level_periods*period}
.param lead_time     = {lead_periods*period}
.csparam freq          = {freq}
.csparam level_step    = {level_step}
.csparam level_periods = {level_periods}
.csparam lead_periods  = {lead_periods}
Bin     src    0      v = {sqrt(8*50*1e-3)} * pow(10, ({level_first} + {level_step}*min(floor(max(time - {lead_time}, 0)/{level_time}), {levels} - 1))/20) * sin(2*pi*{freq}*time)
Rin     src    rf_in  50

.save v(rf_in) v(rf_out) i(vsup)

.control
let points     = 64
let period     = 1/const.freq
let level_time = const.level_periods*period
let lead_time  = const.lead_periods*period
let tstep      = period/points
let window     = 2*points
let steps      = 7

* results
* These are made before any analysis, so they live in the const plot.
let p1db_high     = 0
let p1db_low      = 0
let gain_ref_high = 0
let gain_ref_low  = 0
let gain_step     = 0

* bias check
* A failed operating point falls back to a transient one without an error,
* so the supply current is checked first.
op
let idd = -i(vsup)
if (idd < 1m) | (idd > 20m)
  echo "error: supply current $&idd A"
  quit 1
end

* High levels drive the junctions of the banks and the pad, and at the
* project's reltol of 1e-4 the step falls to 1/1600 of a period. At 3e-4 one
* level at -12 dBm runs 3.5 times faster and its gain moves by 0.035 dB.
foreach gain_state 1 0
  if $gain_state = 1
    set first = -18
  else
    set first = -10
  end

  * small-signal gain, 20 dB under the first step
  let reference = $first - 20
  alterparam gain=$gain_state
  alterparam level_first=$&reference
  alterparam levels=1
  reset
  option reltol=3e-4
  let tstop = 14*period
  tran $&tstep $&tstop 0 $&tstep
  linearize v(rf_in) v(rf_out)
  let stop   = length(time) - 2
  let start  = stop - window + 1
  let phase  = 2*pi*const.freq*time[$&start,$&stop]
  let vin_i  = 2*mean(v(rf_in)[$&start,$&stop]*cos(phase))
  let vin_q  = 2*mean(v(rf_in)[$&start,$&stop]*sin(phase))
  let vout_i = 2*mean(v(rf_out)[$&start,$&stop]*cos(phase))
  let vout_q = 2*mean(v(rf_out)[$&start,$&stop]*sin(phase))
  let const.gain_step = 10*log10((vout_i^2 + vout_q^2)/(vin_i^2 + vin_q^2))
  destroy all

  * staircase
  alterparam level_first=$first
  alterparam levels=7
  reset
  option reltol=3e-4
  let tstop = lead_time + steps*level_time
  tran $&tstep $&tstop 0 $&tstep
  linearize v(rf_in) v(rf_out)
  let gains = vector(steps)
  let k = 0
  while k < steps
    let stop   = floor((lead_time + (k + 1)*level_time)/tstep + 0.5) - 1
    let start  = stop - window + 1
    let phase  = 2*pi*const.freq*time[$&start,$&stop]
    let vin_i  = 2*mean(v(rf_in)[$&start,$&stop]*cos(phase))
    let vin_q  = 2*mean(v(rf_in)[$&start,$&stop]*sin(phase))
    let vout_i = 2*mean(v(rf_out)[$&start,$&stop]*cos(phase))
    let vout_q = 2*mean(v(rf_out)[$&start,$&stop]*sin(phase))
    let gains[$&k] = 10*log10((vout_i^2 + vout_q^2)/(vin_i^2 + vin_q^2))
    let k = k + 1
  end

  * first level 1 dB under the small-signal gain, interpolated in dB
  let drops = const.gain_step - gains
  let drop_first = drops[0]
  let drop_last  = drops[steps - 1]
  if drop_first >= 1
    echo "error: gain state $gain_state already $&drop_first dB compressed at $first dBm"
    quit 1
  end
  let p1db = 1e30
  let k = 1
  while k < steps
    if (drops[k] >= 1) & (p1db > 1e29)
      let p1db = $first + const.level_step*(k - 1 + (1 - drops[k - 1])/(drops[k] - drops[k - 1]))
    end
    let k = k + 1
  end
  if p1db > 1e29
    echo "error: gain state $gain_state compressed only $&drop_last dB at the last step"
    quit 1
  end
  if $gain_state = 1
    let const.p1db_high     = p1db
    let const.gain_ref_high = const.gain_step
  else
    let const.p1db_low      = p1db
    let const.gain_ref_low  = const.gain_step
  end
  destroy all
end

* figures
let p1db_difference = const.p1db_low - const.p1db_high
let gain_difference = const.gain_ref_high - const.gain_ref_low
echo "p1db_high_gain_dbm = $&const.p1db_high"
echo "p1db_low_gain_dbm = $&const.p1db_low"
echo "p1db_step_db = $&p1db_difference"
echo "gain_high_small_db = $&const.gain_ref_high"
echo "gain_low_small_db = $&const.gain_ref_low"
echo "gain_step_db = $&gain_difference"
.endc
.end
