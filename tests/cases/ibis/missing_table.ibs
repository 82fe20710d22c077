[IBIS Ver]      5.1
[File Name]     missing_table.ibs
[File Rev]      1.0
[Source]        Written here as a test input of the tables bench.
[Notes]         The model has no [POWER Clamp].
[Component]     missing_table
[Manufacturer]  none
[Package]
R_pkg           0.0       0.0       0.0
L_pkg           0.0       0.0       0.0
C_pkg           0.0       0.0       0.0
[Pin]  signal_name  model_name
1      pad_d        pad_d
|
[Model]         pad_d
Model_type      3-state
C_comp          1.0e-12   1.0e-12   1.0e-12
[Voltage Range]      3.3  3.0   3.6
[Pulldown]
-1.0        -20.0e-3    -16.0e-3    -24.0e-3
 4.0         30.0e-3     24.0e-3     36.0e-3
[Pullup]
-1.0          6.0e-3      5.0e-3      7.0e-3
 4.0        -34.0e-3    -30.0e-3    -38.0e-3
[GND Clamp]
-1.0        -40.0e-3    -30.0e-3    -50.0e-3
 4.0         -5.0e-3     -5.0e-3    -10.0e-3
|
[End]
