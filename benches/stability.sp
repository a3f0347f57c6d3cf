* Duet LNA stability bench
* ----------------------------------------------------------------------------
* stability.sp  Rollett K and |D| from 0.1 to 20 GHz
* ----------------------------------------------------------------------------

.include ../circuit/duet_lna.sp
.include fixture.sp
.param band=1 sec=8 gs=8 en=1 gain=1

* ports
Vp1     rf_in  0      dc 0 ac 1 portnum 1 z0 50
Vp2     p2     0      dc 0 ac 1 portnum 2 z0 50
Cblock  p2     rf_out 10n

.control
* running worst
* These are made before any analysis, so they live in the const plot and
* outlast every sweep.
let k_worst_low      = 1e30
let k_worst_high     = 1e30
let k_freq_low       = 0
let k_freq_high      = 0
let k_code_low       = -1
let k_code_high      = -1
let delta_worst_low  = 0
let delta_worst_high = 0
let sweeps           = 0

foreach band_state 1 0
  foreach code 0 8 15
    alterparam band=$band_state
    alterparam sec=$code
    alterparam gs=$code
    reset

    * bias check
    * A failed operating point falls back to a transient one without an
    * error, so the supply current is checked before the sweep is trusted.
    op
    let idd = -i(vsup)
    if (idd < 1m) | (idd > 20m)
      echo "error: supply current $&idd A at band $band_state code $code"
      quit 1
    end

    * two-port sweep
    sp dec 200 0.1e9 20e9
    let delta = S_1_1*S_2_2 - S_1_2*S_2_1
    let k = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2) / (2*mag(S_1_2*S_2_1))
    let k_min = vecmin(k)
    let delta_max = vecmax(mag(delta))
    let k_freq = vecmax((k le k_min)*real(frequency))
    if (k_min > -1e30) & (k_min < 1e30) & (delta_max >= 0) & (delta_max < 1e30)
      let const.sweeps = const.sweeps + 1
    else
      echo "error: K or D not finite at band $band_state code $code"
      quit 1
    end

    * worst per band state
    if $band_state = 1
      if k_min < const.k_worst_low
        let const.k_worst_low = k_min
        let const.k_freq_low = k_freq
        let const.k_code_low = $code
      end
      if delta_max > const.delta_worst_low
        let const.delta_worst_low = delta_max
      end
    else
      if k_min < const.k_worst_high
        let const.k_worst_high = k_min
        let const.k_freq_high = k_freq
        let const.k_code_high = $code
      end
      if delta_max > const.delta_worst_high
        let const.delta_worst_high = delta_max
      end
    end
  end
end

* results
if const.sweeps <> 6
  echo "error: only $&const.sweeps of 6 sweeps completed"
  quit 1
end
let k_min_low_ghz  = const.k_freq_low/1e9
let k_min_high_ghz = const.k_freq_high/1e9
echo "k_min_low = $&const.k_worst_low"
echo "delta_max_low = $&const.delta_worst_low"
echo "k_min_high = $&const.k_worst_high"
echo "delta_max_high = $&const.delta_worst_high"
echo "k_min_low_ghz = $&k_min_low_ghz"
echo "k_min_high_ghz = $&k_min_high_ghz"
echo "k_min_low_code = $&const.k_code_low"
echo "k_min_high_code = $&const.k_code_high"
.endc
.end
