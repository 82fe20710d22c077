* {title}
{libraries}
.include {netlist}
{options}
.temp {temp}

{supplies}

* driver inputs
Vc2p c2p 0 0
Ven c2p_en 0 {enable_on}

* pad under test
Vpad pad 0 0
{device}

.control
set num_threads=1
set filetype=binary
* ngspice 45 falls back to a transient operating point (optran) when gmin and
* source stepping fail. That transient has no count limit, so it is switched off.
{optran}

* Check each sweep's point count, because ngspice stops a DC sweep at its first
* point that does not converge. The plots are destroyed so that none is read twice.
dc Vpad {vstart} {vstop} {vstep}
let points = 0
let points = length(i(Vpad))
if points < {count}
  echo "sovita: the LOW sweep stopped after $&points of {count} points"
  quit 6
end
write low.raw i(Vpad)
destroy all

alter Vc2p dc={vdd}
dc Vpad {vstart} {vstop} {vstep}
let points = 0
let points = length(i(Vpad))
if points < {count}
  echo "sovita: the HIGH sweep stopped after $&points of {count} points"
  quit 6
end
write high.raw i(Vpad)
destroy all

{zsweep}
let points = 0
let points = length(i({zsource}))
if points < {count}
  echo "sovita: the Z sweep stopped after $&points of {count} points"
  quit 6
end
write z.raw i({zsource})
destroy all

{inputsweep}
quit 0
.endc
.end
