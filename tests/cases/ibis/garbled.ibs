[IBIS Ver]      5.1
[File Name]     garbled.ibs
[File Rev]      1.0
[Component]     garbled
[Manufacturer]  none
[Pin]  signal_name  model_name
1      pad_a        pad_a
|
[Model]         pad_a
Model_type      3-state
[Voltage Range]      3.3  3.0
[Pulldown]
-1.0        -20.0e-3    -16.0e-3
 4.0         30.0e-3     24.0e-3     36.0e-3    1.0
[End]
