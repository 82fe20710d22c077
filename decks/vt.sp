* {title}
{diodes}
{libraries}
.include {netlist}
{options}
.temp {temp}

{supplies}

* stimulus
Vc2p c2p 0 pwl(0 {from} {start} {from} {end} {to})
Ven c2p_en 0 {enable_on}

* pad under test
{device}

* fixture
Rfixture pad {fixture} 50

* Check every {chunk} accepted points that the time has moved by 1 ps at least,
* because a run with the kit's diodes can crawl for minutes before ngspice gives up.
.control
set num_threads=1
set filetype=binary
* ngspice 45 falls back to a transient operating point (optran) when gmin and
* source stepping fail. That transient has no count limit, so it is switched off.
{optran}
stop after {chunk}
tran {tstep} {tstop} 0 {tmax}
let last = 0
let seen = 0
let rounds = 1
while rounds < {rounds}
  let points = length(time)
  let reached = time[points - 1]
  if reached >= {tstop} * 0.999999
    break
  end
  if points = seen
    echo "sovita: transient aborted at $&reached s"
    quit 5
  end
  if reached - last < 1e-12
    echo "sovita: stalled at $&reached s, less than 1 ps in the last {chunk} points"
    quit 3
  end
  let last = reached
  let seen = points
  let next = points + {chunk}
  stop after $&next
  resume
  let rounds = rounds + 1
end
let points = length(time)
let reached = time[points - 1]
if reached < {tstop} * 0.999999
  echo "sovita: step budget of {rounds} x {chunk} points spent at $&reached s"
  quit 4
end
write vt.raw v(pad)
quit 0
.endc
.end
