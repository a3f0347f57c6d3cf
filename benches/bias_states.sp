* Duet bias states bench
* ----------------------------------------------------------------------------
* bias_states.sp  equilibria of the bias loop, with vbias forced
* ----------------------------------------------------------------------------

* vbias is swept from 0 to the supply with the amplifier and the start-up in
* place, and the current they push into vbias is checked for sign changes.
* One change, from pushing to pulling, is the working point. Any other is a
* second state that a supply ramp could settle in.

.include ../circuit/core/bias.sp

Vsup     vdd    0      {vdd}
Ven      en     0      {vdd}
Vforce   vbias  0      0
Xenable  en     enb    vdd    0      bias_enable
Xreplica vbias  ma     mb     vdd    0      bias_replica
Xerr     ma     mb     vbias  en     enb    vdd    0      bias_amp

.control
let vmax = @vsup[dc]
dc vforce 0 $&vmax 2m
let push = 1e6*i(vforce)
let sweep = v(vbias)

* sign changes
let states = 0
let unstable = 0
let vbias_state = 0
let k = 1
while k < length(push)
  if push[k-1]*push[k] le 0
    let states = states + 1
    let vbias_state = sweep[k]
    if push[k] gt push[k-1]
      let unstable = unstable + 1
    end
  end
  let k = k + 1
end
let push_at_zero_ua = push[0]
echo "states = $&states"
echo "unstable_states = $&unstable"
echo "vbias_state = $&vbias_state"
echo "push_at_zero_ua = $&push_at_zero_ua"
.endc
.end
