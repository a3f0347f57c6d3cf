* duet power bench
* ----------------------------------------------------------------------------
* power.sp  supply power in both band states
* ----------------------------------------------------------------------------

.include ../circuit/duet_lna.sp
.include fixture.sp
.param band=1 sec=8 gs=8 en=1 gain=1

* quiet input port
Vin     src    0      dc 0
Rin     src    rf_in  50

.save v(vdd) vsup#branch

.control
let vfinal = @vsup[dc]
alter vsup dc=0
alter @vsup[pwl] = [ 0 0 100n $&vfinal ]

* Average over 4 to 5 us, well after the gate has charged through its
* 20 kohm feed (within 0.5 us at ss_cold).

* power into the vdd pin, 2.45 GHz state
tran 5n 5u 0 10n
let pin = -1e3*v(vdd)*vsup#branch
meas tran power_low_mw avg pin from=4u to=5u
set power_low = $&power_low_mw

* 5.25 GHz state
alter vband dc=0
tran 5n 5u 0 10n
let pin = -1e3*v(vdd)*vsup#branch
meas tran power_high_mw avg pin from=4u to=5u

* figure
compose power_both values $power_low $&power_high_mw
let power_mw = vecmax(power_both)
echo "power_mw = $&power_mw"
.endc
.end
