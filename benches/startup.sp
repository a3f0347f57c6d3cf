* duet startup bench
* ----------------------------------------------------------------------------
* startup.sp  core current after a fast and a slow supply ramp
* ----------------------------------------------------------------------------

.include ../circuit/duet_lna.sp
.include fixture.sp
.param band=1 sec=8 gs=8 en=1 gain=1

* quiet input port
Vin     src    0      dc 0
Rin     src    rf_in  50

.save v(vdd) v(rf_out) l.xdut.xll.l1#branch

.control
let vfinal = @vsup[dc]
let rloss   = @r.xdut.xll.r2[resistance]
let v90  = 0.9*vfinal
alter vsup dc=0

* Core current is taken at LL, its inductor branch plus its parallel loss
* resistor. The mixer return has charged within 0.1 us, after which all of
* it is cascode drain current.

* fast ramp, 10 ns
alter @vsup[pwl] = [ 0 0 10n $&vfinal ]
tran 2n 20u 0 10n
let icore = 1e3*(l.xdut.xll.l1#branch + (v(vdd) - v(rf_out))/rloss)
let deviation = abs(icore/icore[length(icore)-1] - 1)
meas tran t90_fast when v(vdd)=$&v90 rise=1
meas tran tsettle_fast when deviation=0.05 cross=last
let core_fast_ma = icore[length(icore)-1]
let settle_fast_us = 1e6*(tsettle_fast - t90_fast)
if settle_fast_us lt 0
  let settle_fast_us = 0
end
set core_fast = $&core_fast_ma
set settle_fast = $&settle_fast_us

* slow ramp, 100 us
alter @vsup[pwl] = [ 0 0 100u $&vfinal ]
tran 20n 120u 0 100n
let icore = 1e3*(l.xdut.xll.l1#branch + (v(vdd) - v(rf_out))/rloss)
let deviation = abs(icore/icore[length(icore)-1] - 1)
meas tran t90_slow when v(vdd)=$&v90 rise=1
meas tran tsettle_slow when deviation=0.05 cross=last
let core_slow_ma = icore[length(icore)-1]
let settle_slow_us = 1e6*(tsettle_slow - t90_slow)
if settle_slow_us lt 0
  let settle_slow_us = 0
end

* figures
compose core_both   values $core_fast $&core_slow_ma
compose settle_both values $settle_fast $&settle_slow_us
let core_ma   = vecmin(core_both)
let settle_us = vecmax(settle_both)
echo "core_fast_ma = $core_fast"
echo "core_slow_ma = $&core_slow_ma"
echo "settle_fast_us = $settle_fast"
echo "settle_slow_us = $&settle_slow_us"
echo "core_ma = $&core_ma"
echo "settle_us = $&settle_us"
.endc
.end
