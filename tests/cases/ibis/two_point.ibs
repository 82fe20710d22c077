[IBIS Ver]      5.1
[File Name]     two_point.ibs
[File Rev]      1.0
[Source]        Written here as a test input of the tables bench.
[Notes]         Every table has two rows, so each state sum is a straight line
                that a test can compute at any pad voltage.
[Component]     two_point
[Manufacturer]  none
[Package]
| variable      typ       min       max
R_pkg           0.0       0.0       0.0
L_pkg           0.0       0.0       0.0
C_pkg           0.0       0.0       0.0
[Pin]  signal_name  model_name
1      pad_a        pad_a
|
[Model]         pad_a
Model_type      3-state
C_comp          1.0e-12   1.0e-12   1.0e-12
[Temperature Range]  25   125   -40
[Voltage Range]      3.3  3.0   3.6
[Pulldown]
| voltage   I(typ)      I(min)      I(max)
-1.0        -20.0e-3    -16.0e-3    -24.0e-3
 4.0         30.0e-3     24.0e-3     36.0e-3
[Pullup]
| VDDIO - V I(typ)      I(min)      I(max)
-1.0          6.0e-3      5.0e-3      7.0e-3
 4.0        -34.0e-3    -30.0e-3    -38.0e-3
[GND Clamp]
-1.0        -40.0mA     -30.0e-3    -50.0e-3
 4.0         -5.0e-3     -5.0e-3    -10.0e-3
[POWER Clamp]
-1.0         44.0e-3     40.0e-3     48.0e-3
 4.0          4.0e-3      5.0e-3      3.0e-3
|
[End]
