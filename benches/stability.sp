* Duet LNA stability bench
* ----------------------------------------------------------------------------
* stability.sp  Rollett K and |D| to 50 GHz, both gain states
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
* outlast every sweep. The band-state figures cover 0.1 to 20 GHz, the
* 50 GHz figures every state.
let k_worst_low      = 1e30
let k_worst_high     = 1e30
let k_freq_low       = 0
let k_freq_high      = 0
let k_code_low       = -1
let k_code_high      = -1
let k_gain_low       = -1
let k_gain_high      = -1
let delta_worst_low  = 0
let delta_worst_high = 0
let k50_worst        = 1e30
let k50_freq         = 0
let k50_gain         = -1
let k50_band         = -1
let k50_code         = -1
let delta50_worst    = 0
let sweeps           = 0

foreach gain_state 1 0
  foreach band_state 1 0
    foreach code 0 8 15
      alterparam gain=$gain_state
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
        echo "error: supply current $&idd A at gain $gain_state band $band_state code $code"
        quit 1
      end

      * two-port sweep
      sp dec 200 0.1e9 50e9
      let delta   = S_1_1*S_2_2 - S_1_2*S_2_1
      let k       = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2) / (2*mag(S_1_2*S_2_1))
      let in_20   = real(frequency) le 20.001e9
      let k_min   = vecmin(k + 1e30*(1 - in_20))
      let k_freq  = vecmax((k le k_min)*in_20*real(frequency))
      let d_max   = vecmax(mag(delta)*in_20)
      let k50     = vecmin(k)
      let k50_f   = vecmax((k le k50)*real(frequency))
      let d50_max = vecmax(mag(delta))
      if (k50 > -1e30) & (k_min < 1e30) & (d50_max >= 0) & (d50_max < 1e30)
        let const.sweeps = const.sweeps + 1
      else
        echo "error: K or D not finite at gain $gain_state band $band_state code $code"
        quit 1
      end

      * worst to 50 GHz
      if k50 < const.k50_worst
        let const.k50_worst = k50
        let const.k50_freq  = k50_f
        let const.k50_gain  = $gain_state
        let const.k50_band  = $band_state
        let const.k50_code  = $code
      end
      if d50_max > const.delta50_worst
        let const.delta50_worst = d50_max
      end

      * worst per band state to 20 GHz
      if $band_state = 1
        if k_min < const.k_worst_low
          let const.k_worst_low = k_min
          let const.k_freq_low  = k_freq
          let const.k_code_low  = $code
          let const.k_gain_low  = $gain_state
        end
        if d_max > const.delta_worst_low
          let const.delta_worst_low = d_max
        end
      else
        if k_min < const.k_worst_high
          let const.k_worst_high = k_min
          let const.k_freq_high  = k_freq
          let const.k_code_high  = $code
          let const.k_gain_high  = $gain_state
        end
        if d_max > const.delta_worst_high
          let const.delta_worst_high = d_max
        end
      end
    end
  end
end

* results
if const.sweeps <> 12
  echo "error: only $&const.sweeps of 12 sweeps completed"
  quit 1
end
let k_min_low_ghz  = const.k_freq_low/1e9
let k_min_high_ghz = const.k_freq_high/1e9
let k50_min_ghz    = const.k50_freq/1e9
echo "k_min_low = $&const.k_worst_low"
echo "delta_max_low = $&const.delta_worst_low"
echo "k_min_high = $&const.k_worst_high"
echo "delta_max_high = $&const.delta_worst_high"
echo "k_min_low_ghz = $&k_min_low_ghz"
echo "k_min_high_ghz = $&k_min_high_ghz"
echo "k_min_low_code = $&const.k_code_low"
echo "k_min_high_code = $&const.k_code_high"
echo "k_min_low_gain = $&const.k_gain_low"
echo "k_min_high_gain = $&const.k_gain_high"
echo "k50_min = $&const.k50_worst"
echo "delta50_max = $&const.delta50_worst"
echo "k50_min_ghz = $&k50_min_ghz"
echo "k50_min_gain = $&const.k50_gain"
echo "k50_min_band = $&const.k50_band"
echo "k50_min_code = $&const.k50_code"
.endc
.end
