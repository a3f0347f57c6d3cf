* Duet LNA two-tone intercept bench
* ----------------------------------------------------------------------------
* iip3.sp  two-tone input intercept at 2.45 GHz
* ----------------------------------------------------------------------------

.include ../circuit/duet_lna.sp
.include fixture.sp
.param band=1 sec=8 gs=8 en=1 gain=1

* tones
* The 20 MHz spacing puts both tones and both IM3 products (2.42 and
* 2.48 GHz) on exact bins of a 50 ns window. At -40 dBm per tone the IM3
* products rise 30 dB for a 10 dB step in level. A 40.5 MHz spacing would
* halve the window, but it lowers the intercept by 0.24 dB.
.param pin_dbm   = -40
.param tone_amp  = {sqrt(8*50*1e-3*pow(10, pin_dbm/10))}
.csparam pin_dbm = {pin_dbm}
Vtone1  src    tone2  dc 0 sin(0 {tone_amp} 2.44e9)
Vtone2  tone2  0      dc 0 sin(0 {tone_amp} 2.46e9)
Rin     src    rf_in  50

.control

* bias check
* A failed operating point falls back to a transient one without an error,
* so the supply current is checked first.
op
let idd = -i(vsup)
if (idd < 1m) | (idd > 20m)
  echo "error: supply current $&idd A"
  quit 1
end

* two-tone transient
* The window opens 6 ns in, because the ring of the tones' start still
* moves the intercept by 0.3 dB at 4 ns and by under 0.01 dB from 5 ns.
* The 8 ps step keeps the intercept within 0.15 dB of a 2 ps step at a
* fifth of the run time. At 10 ps it moved by up to 0.26 dB.
* The grid step must divide the 50 ns window exactly. A window a fraction of
* a step long leaks the fundamentals into the IM3 bins at -60 dBc.
save rf_out rf_in
tran 8p 56n 6n 8p
linearize v(rf_out) v(rf_in)
let last = length(time) - 2
let t    = time[0,last]
let span = time[last+1] - time[0]
if abs(span - 50n) > 1f
  echo "error: window of $&span s is not 50 ns"
  quit 1
end

* spectrum
define tone(wave, freq) 2*sqrt(mean(wave*cos(2*pi*freq*t))^2 + mean(wave*sin(2*pi*freq*t))^2)
let vout        = v(rf_out)
let vin         = v(rf_in)
let vout        = vout[0,last]
let vin         = vin[0,last]
let out_low     = tone(vout, 2.44e9)
let out_high    = tone(vout, 2.46e9)
let out_im_low  = tone(vout, 2.42e9)
let out_im_high = tone(vout, 2.48e9)
let in_low      = tone(vin, 2.44e9)
let in_high     = tone(vin, 2.46e9)

* intercept, worse sideband
let im3_low_dbc  = db(out_im_low/out_low)
let im3_high_dbc = db(out_im_high/out_high)
let gain_db      = (db(out_low/in_low) + db(out_high/in_high))/2
if (gain_db < 0) | (gain_db > 40) | (im3_low_dbc > -20) | (im3_high_dbc > -20)
  echo "error: gain $&gain_db dB, IM3 $&im3_low_dbc and $&im3_high_dbc dBc"
  quit 1
end
let iip3_dbm = const.pin_dbm - max(im3_low_dbc, im3_high_dbc)/2
echo "iip3_dbm = $&iip3_dbm"
echo "im3_low_dbc = $&im3_low_dbc"
echo "im3_high_dbc = $&im3_high_dbc"
echo "gain_db = $&gain_db"
.endc
.end
