* ----------------------------------------------------------------------------
* bias.sp  replica bias that holds M1's gm
* ----------------------------------------------------------------------------

.subckt bias vbias en vdd vss
Xenable  en     enb    vdd    vss    bias_enable
Xreplica vbias  ma     mb     vdd    vss    bias_replica
Xamp     ma     mb     vbias  en     enb    vdd    vss    bias_amp
.ends bias

* ----------------------------------------------------------------------------
* Enable inverter
* ----------------------------------------------------------------------------

.subckt bias_enable en enb vdd vss

* about 25 fF of gates to drive; minimum size keeps its off leakage near 0.1 nA
XIp     enb    en     vdd    vdd    sg13_lv_pmos w=1u l=0.13u ng=1
XIn     enb    en     vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends bias_enable

* ----------------------------------------------------------------------------
* Replica pair
* ----------------------------------------------------------------------------

* Each branch copies the cascode, an M2 copy with gate and drain on vdd over
* an M1 copy, so ma sits near M1's drain and follows the supply as mid does.
* The amplifier holds ma at mb, so the branch currents are equal, and the
* degeneration then sets the gm of XMa, and with it M1's.

.subckt bias_replica vbias ma mb vdd vss

* replica: one of M1's 10 um fingers, about 220 uA at tt
XMa     ma     vbias  vss    vss    sg13_lv_nmos w=10u l=0.13u ng=1 rfmode=1

* M2 copies: at M2's gate voltage, ma is within 40 mV of mid over temperature
* They are 0.3 um long because the kit spreads every 0.13 um device's length
* on its own, which offsets such a pair by 8 mV (1 sigma) and gm by 4%.
XM2a    ma     vdd    vdd    vss    sg13_lv_nmos w=3.8u l=0.3u ng=1
XM2b    mb     vdd    vdd    vss    sg13_lv_nmos w=3.8u l=0.3u ng=1

* degenerated branch: eight fingers 0.2 um long, 780 ohm for 63 mS at tt
* The longer gate has a lower threshold than XMa's, which adds a nearly fixed
* part to the drop on XR. That part tilts gm by -3% at 85 C and narrows the
* spread from XR's corners (ff 1.09 of tt, against 1.11 at 0.13 um), to hold
* the core under 7.5 mA at ff, 85 C and 1.32 V.
XMb     mb     vbias  nr     vss    sg13_lv_nmos w=80u l=0.2u ng=8
XR      nr     vss    vss    rppd w=2u l=6u b=0

* filter: 0.6 pF, the loop's dominant pole with the gate feed
XCf     vbias  vss    cap_cmim w=20u l=20u

.ends bias_replica

* ----------------------------------------------------------------------------
* Error amplifier and start-up
* ----------------------------------------------------------------------------

.subckt bias_amp ma mb vbias en enb vdd vss

* input pair: pMOS at 1 uA/um, because ma falls to 0.36 V at ss_cold
XPi1    na     ma     tail   vdd    sg13_lv_pmos w=40u l=2u ng=4
XPi2    vbias  mb     tail   vdd    sg13_lv_pmos w=40u l=2u ng=4

* load: na sits near vbias, which keeps the offset small
* A weaker load cannot sink the whole tail, and leaves a second stable state
* with vbias near vdd and the replica in triode.
XNl1    na     na     vss    vss    sg13_lv_nmos w=3u l=2u ng=1
XNl2    vbias  na     vss    vss    sg13_lv_nmos w=3u l=2u ng=1

* tail: about 70 uA at tt, mirrored 1:2 from the 44 uA in XRt
* The tail comes from a resistor rather than the replica, so the amplifier
* runs before the replica does.
XPt     tail   pt     vdd    vdd    sg13_lv_pmos w=40u l=1u ng=4
XPd     pt     pt     vdd    vdd    sg13_lv_pmos w=20u l=1u ng=2
XRt     pt     nt     vss    rppd w=0.5u l=27u b=0

* tail switch: about 100 ohm on, under 1% of XRt's 14 kohm
XMt     nt     en     vss    vss    sg13_lv_nmos w=5u l=0.13u ng=1

* pt lift: with en low it turns XPd and XPt fully off; it only holds a node
XPu     pt     en     vdd    vdd    sg13_lv_pmos w=1u l=0.13u ng=1

* start-up: XMs1 lifts vbias until XMs2 pulls nst down against XMs3's 15 uA
* With no replica current the input pair is cut off, so the amplifier alone
* would leave vbias wherever it started.
XMs1    vdd    nst    vbias  vss    sg13_lv_nmos w=4u l=0.13u ng=1
XMs2    nst    vbias  vss    vss    sg13_lv_nmos w=2u l=1u ng=1
XMs3    nst    enb    vdd    vdd    sg13_lv_pmos w=1u l=2u ng=1

* holds nst low with en low, so XMs1 cannot lift vbias against XMoff
XMs4    nst    enb    vss    vss    sg13_lv_nmos w=1u l=0.13u ng=1

* power-down pull-down: a few hundred ohm on, so vbias falls within 1 ns and
* the gate then discharges through the feed alone
XMoff   vbias  enb    vss    vss    sg13_lv_nmos w=2u l=0.13u ng=1
.ends bias_amp
