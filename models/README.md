# Sample model

`sg13g2_io_triout16ma.ibs` is a generated sample of the IBIS file, holding sg13g2_IOPadTriOut16mA at the typ, min and max columns. It was written from the project root with

```
tclsh bin/sovita ibis -pads sg13g2_IOPadTriOut16mA -out models/sg13g2_io_triout16ma.ibs
```

on this machine's ihp-sg13g2 kit and ngspice 45, and its header names the versions that made it. The command also writes its report beside it (`sg13g2_io_triout16ma.txt`), which names local cache folders and is not committed. Do not edit the file. Write it again with the same command after a change to the flow, and commit it with that change. The file for your board work is `build/ibis/sg13g2_io.ibs`, which `make ibis` writes.

`sky130_fd_io_gpiov2_strong.ibs` is the same for sky130_fd_io__top_gpiov2_strong of the second kit, written with

```
tclsh bin/sovita ibis -kit sky130_fd_io -pads sky130_fd_io__top_gpiov2_strong -out models/sky130_fd_io_gpiov2_strong.ibs
```

on this machine's sky130A kit, from the runs of a build folder that held them already (about 5500 CPU seconds when run afresh). `tests/sky130.test` compares its [Pulldown] with an operating point of the transistor pad. It is a sample, not a signed-off model: `signoff/pending` gives the state of this kit's models.
