# Package index of the sovita stages
foreach {name file} {
    sovita::kit kit.tcl
    sovita::spice spice.tcl
    sovita::netlist netlist.tcl
    sovita::plan plan.tcl
    sovita::cache cache.tcl
    sovita::pool pool.tcl
    sovita::extract extract.tcl
    sovita::ibis ibis.tcl
    sovita::pins pins.tcl
    sovita::checks checks.tcl
    sovita::grid grid.tcl
    sovita::behave behave.tcl
    sovita::training training.tcl
    sovita::fit fit.tcl
    sovita::waves waves.tcl
    sovita::surrogate surrogate.tcl
    sovita::flow flow.tcl
} {
    package ifneeded $name 0.1 [list source [file join $dir $file]]
}
