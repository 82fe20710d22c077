* Stand-in driver of the kit bench's hand case (DR16): a switch that closes at the delay onto
* 50 ohm to iovdd (rising) or 100 ohm to iovss (falling), so that a swapped edge shows.
* Into 4 pF the rising edge has tau = 200 ps (50% at 139 ps, 10% to 90% in 439 ps) and
* the falling edge tau = 400 ps (277 ps and 879 ps).
.subckt kit_rc_driver pad iovdd iovss params: rise=1 delay=0
Vstep step 0 pwl(0 0 {delay-0.5e-12} 0 {delay+0.5e-12} 1)
Bup up 0 V={rise}*V(step)+(1-{rise})*(1-V(step))
Bdown down 0 V=1-V(up)
Sup pad pullup up 0 switch
Rup pullup iovdd 50
Sdown pad pulldown down 0 switch
Rdown pulldown iovss 100
.model switch sw(vt=0.5 ron=1e-3 roff=1e12)
.ends

* The same driver with its sense turned over: the pad falls when c2p rises
.subckt kit_rc_driver_inverted pad iovdd iovss params: rise=1 delay=0
Vstep step 0 pwl(0 0 {delay-0.5e-12} 0 {delay+0.5e-12} 1)
Bup up 0 V=(1-{rise})*V(step)+{rise}*(1-V(step))
Bdown down 0 V=1-V(up)
Sup pad pullup up 0 switch
Rup pullup iovdd 50
Sdown pad pulldown down 0 switch
Rdown pulldown iovss 100
.model switch sw(vt=0.5 ron=1e-3 roff=1e12)
.ends
