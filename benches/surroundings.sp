* ----------------------------------------------------------------------------
* surroundings.sp  supply, control pins, pad and mixer of the LNA
* ----------------------------------------------------------------------------

* The deck that includes this file drives node rf_in through its own 50 ohm
* port and sets the parameters band, sec and gs (codes 0 to 15), en and gain.
* A deck that drives the control pins harder sets rpin after the include,
* since ngspice takes the last .param of a name. signoff puts its header
* before a plain deck, so only a command bench's decks can do so
* (duet/ngspice.py, lna_in_surroundings); a plain deck runs at 1 kohm.

* supply
Vsup    sup    0      {vdd}
Rsup    sup    sup1   0.3
Lsup    sup1   vdd    1n

* control pins, each from VSS or VDD through rpin
.param rpin=1k
Vband   cband  0      {vdd*band}
Vsec0   csec0  0      {vdd*(floor(sec/1)-2*floor(sec/2))}
Vsec1   csec1  0      {vdd*(floor(sec/2)-2*floor(sec/4))}
Vsec2   csec2  0      {vdd*(floor(sec/4)-2*floor(sec/8))}
Vsec3   csec3  0      {vdd*(floor(sec/8)-2*floor(sec/16))}
Vgs0    cgs0   0      {vdd*(floor(gs/1)-2*floor(gs/2))}
Vgs1    cgs1   0      {vdd*(floor(gs/2)-2*floor(gs/4))}
Vgs2    cgs2   0      {vdd*(floor(gs/4)-2*floor(gs/8))}
Vgs3    cgs3   0      {vdd*(floor(gs/8)-2*floor(gs/16))}
Ven     cen    0      {vdd*en}
Vgain   cgain  0      {vdd*gain}
Rband   cband  band   {rpin}
Rsec0   csec0  sec0   {rpin}
Rsec1   csec1  sec1   {rpin}
Rsec2   csec2  sec2   {rpin}
Rsec3   csec3  sec3   {rpin}
Rgs0    cgs0   gs0    {rpin}
Rgs1    cgs1   gs1    {rpin}
Rgs2    cgs2   gs2    {rpin}
Rgs3    cgs3   gs3    {rpin}
Ren     cen    en     {rpin}
Rgain   cgain  gain   {rpin}

* pad and ESD, part of the pad ring
Cpad    rf_in  0      100f

* mixer input
Cmix    rf_out 0      150f
Rmix    rf_out mixret 2k
Cmixret mixret 0      10p
