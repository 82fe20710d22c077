* {title}
{diodes}
{libraries}
.include {netlist}
{options}
.temp {temp}

{supplies}

* driver off
Vc2p c2p 0 0
Ven c2p_en 0 {enable_off}

* pad under test, a slow ramp up and back down across the input threshold
Vpad pad 0 pwl(0 {low} {peak} {high} {stop} {low})
{device}

.control
set num_threads=1
set filetype=binary
* ngspice 45 falls back to a transient operating point (optran) when gmin and
* source stepping fail. That transient has no count limit, so it is switched off.
{optran}
stop after {budget}
tran {tstep} {stop} 0 {tmax}
let reached = 0
let reached = time[length(time) - 1]
if reached < {stop} * 0.999999
  echo "sovita: the input ramp stopped at $&reached s within its budget of {budget} points"
  quit 4
end
write input.raw v(pad) v(p2c)
quit 0
.endc
.end
