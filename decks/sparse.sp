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

* Keep the results in the constant plot, because every op makes a plot of its own
let axis = vector({count})
let low = vector({count})
let high = vector({count})
let zlow = vector({count})
let zhigh = vector({count})
let index = 0
let found = 0

{states}
setplot const
write sparse.raw axis low high zlow zhigh
quit 0
.endc
.end
