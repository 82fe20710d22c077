* {title}
{libraries}
.include {netlist}
{options}
.temp {temp}

{supplies}

* driver off
Vc2p c2p 0 0
Ven c2p_en 0 {enable_off}

* pad under test, biased at half the I/O supply
Vpad pad 0 dc {bias} ac 1
{device}

.control
set num_threads=1
set filetype=binary
* ngspice 45 falls back to a transient operating point (optran) when gmin and
* source stepping fail. That transient has no count limit, so it is switched off.
{optran}
ac lin 1 {frequency} {frequency}
let points = 0
let points = length(frequency)
if points < 1
  echo "sovita: the AC run holds no point, so its operating point did not converge"
  quit 6
end
write ccomp.raw i(Vpad)
quit 0
.endc
.end
