# Sample model

`sg13g2_io_triout16ma.ibs` is a generated sample of the IBIS file, holding sg13g2_IOPadTriOut16mA at the typ, min and max columns. It was written from the project root with

```
tclsh bin/sovita ibis -pads sg13g2_IOPadTriOut16mA -out models/sg13g2_io_triout16ma.ibs
```

on this machine's ihp-sg13g2 kit and ngspice 45, and its header names the versions that made it. The command also writes its report beside it (`sg13g2_io_triout16ma.txt`), which names local cache folders and is not committed. Do not edit the file. Write it again with the same command after a change to the flow, and commit it with that change. The file for your board work is `build/ibis/sg13g2_io.ibs`, which `make ibis` writes.
