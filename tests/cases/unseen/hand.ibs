[IBIS Ver]      5.1
[File Name]     hand.ibs
[File Rev]      1.0
[Source]        Written here as a test input of the unseen bench.
[Notes]         A prediction of hand_pad at unseen_tt_hot (VDDIO 3.15 V, 85 C)
                with a few rows a table, so that a test can work out the
                state sums and the waveform differences by hand. Only the
                typ column is given, as sovita predict writes it.
[Component]     hand
[Manufacturer]  none
[Package]
| variable      typ       min       max
R_pkg           0.0       NA        NA
L_pkg           0.0       NA        NA
C_pkg           0.0       NA        NA
[Pin]  signal_name  model_name
1      pad          hand_pad
|
[Model]         hand_pad
Model_type      3-state
Polarity        Non-Inverting
Enable          Active-High
C_comp          1.5e-13   NA        NA
[Temperature Range]  85    NA    NA
[Voltage Range]      3.15  NA    NA
[Pulldown]
| voltage   I(typ)      I(min)      I(max)
-3.2        -20.0e-3    NA          NA
 0.15         2.0e-3    NA          NA
 2.15        16.0e-3    NA          NA
 6.3         32.6e-3    NA          NA
[Pullup]
| VDDIO - V I(typ)      I(min)      I(max)
 6.3        -20.0e-3    NA          NA
 3.0        -16.0e-3    NA          NA
 1.0         -6.0e-3    NA          NA
-0.2          1.5e-3    NA          NA
-3.2         18.0e-3    NA          NA
[GND Clamp]
-3.2        -50.0e-3    NA          NA
-0.85        -3.0e-3    NA          NA
 0.15        -0.4mA     NA          NA
 6.3          0.83e-3   NA          NA
[POWER Clamp]
-3.2         60.0e-3    NA          NA
-0.7          2.0e-3    NA          NA
 0.3          0.5e-3    NA          NA
 6.3         -0.7e-3    NA          NA
|
[Ramp]
| variable  typ             min   max
dV/dt_r     0.96/0.4n       NA    NA
dV/dt_f     0.96/0.4n       NA    NA
R_load = 50
|
[Falling Waveform]
R_fixture = 50
V_fixture = 3.15
| time      V(typ)    V(min)    V(max)
0.0         3.15      NA        NA
1.0e-9      2.70      NA        NA
2.0e-9      2.55      NA        NA
[Rising Waveform]
R_fixture = 50
V_fixture = 3.15
| time      V(typ)    V(min)    V(max)
0.0         2.50      NA        NA
1.0e-9      2.90      NA        NA
2.0e-9      3.10      NA        NA
[Rising Waveform]
R_fixture = 50
V_fixture = 0
| time      V(typ)    V(min)    V(max)
0.0         0.0       NA        NA
0.2n        0.5       NA        NA
0.5n        1.3       NA        NA
1.5n        1.55      NA        NA
3.0n        1.6       NA        NA
[Falling Waveform]
R_fixture = 50
V_fixture = 0.0
| time      V(typ)    V(min)    V(max)
0.0         1.60      NA        NA
1.0e-9      0.40      NA        NA
2.0e-9      0.00      NA        NA
|
[End]
