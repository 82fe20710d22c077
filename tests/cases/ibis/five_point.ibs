[IBIS Ver]      5.1
[File Name]     five_point.ibs
[File Rev]      1.0
[Source]        Written here as a test input of the tables bench.
[Notes]         Unevenly spaced rows with unequal slopes, for the interpolation.
                [Pullup] is written from the highest voltage down.
[Component]     five_point
[Manufacturer]  none
[Package]
R_pkg           0.0       0.0       0.0
L_pkg           0.0       0.0       0.0
C_pkg           0.0       0.0       0.0
[Pin]  signal_name  model_name
1      pad_c        pad_c
|
[Model]         pad_c
Model_type      3-state
C_comp          1.0e-12   1.0e-12   1.0e-12
[Voltage Range]      3.3  3.0   3.6
[Pulldown]
-2.0        -30.0e-3    -30.0e-3    -30.0e-3
-0.5         -4.0e-3     -4.0e-3     -4.0e-3
 0.3          2.0e-3      2.0e-3      2.0e-3
 1.7         11.0e-3     11.0e-3     11.0e-3
 5.0         19.0e-3     19.0e-3     19.0e-3
[Pullup]
 5.0        -19.0e-3    -19.0e-3    -19.0e-3
 1.7        -11.0e-3    -11.0e-3    -11.0e-3
 0.3         -2.0e-3     -2.0e-3     -2.0e-3
-0.5          4.0e-3      4.0e-3      4.0e-3
-2.0         30.0e-3     30.0e-3     30.0e-3
[GND Clamp]
-2.0          0.0         0.0         0.0
 5.0          0.0         0.0         0.0
[POWER Clamp]
-2.0          0.0         0.0         0.0
 5.0          0.0         0.0         0.0
|
[End]
