* ------------------------------------------------------------------------
* tank_inductor.spice   Lumped model of the LNA load spiral
* ------------------------------------------------------------------------
* L = 0.5 nH, Q = 10 at 2.185 GHz, so R = 2 pi f L / Q = 0.686 ohm.

.subckt tank_inductor a b
Ltank  a    mid  0.5n
Rtank  mid  b    0.686
.ends tank_inductor
