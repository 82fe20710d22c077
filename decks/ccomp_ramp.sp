* {title}
{libraries}
.include {netlist}
{options}
.temp {temp}

{supplies}

* driver off
Vc2p c2p 0 0
Ven c2p_en 0 {enable_off}

* pad under test, a slow triangle about half the I/O supply
Vpad pad 0 pwl(0 {low} {peak} {high} {stop} {low})
{device}

.control
set num_threads=1
set filetype=binary
* ngspice 45 falls back to a transient operating point (optran) when gmin and
* source stepping fail. That transient has no count limit, so it is switched off.
{optran}
tran {tstep} {stop}
write ramp.raw i(Vpad)
quit 0
.endc
.end
