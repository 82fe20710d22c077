[IBIS Ver]      5.1
| Straight-line I-V tables and V-t tables that end on their load-line intersections
[File Name]     endpoint_lines.ibs
[File Rev]      1.0
[Component]     endpoint_lines
[Manufacturer]  none
[Package]
| variable      typ       min       max
R_pkg           0.0       0.0       0.0
L_pkg           0.0       0.0       0.0
C_pkg           0.0       0.0       0.0
[Pin]  signal_name  model_name
1      pad_f        pad_f
|
[Model]         pad_f
Model_type      3-state
C_comp          1.0e-12   1.0e-12   1.0e-12
[Temperature Range]  25   125   -40
[Voltage Range]      3.3  3.0   3.6
[Pulldown]
| voltage   I(typ)      I(min)      I(max)
-4.0        -160.0e-3   -80.0e-3    -200.0e-3
 8.0         320.0e-3   160.0e-3     400.0e-3
[Pullup]
| VDDIO - V I(typ)      I(min)      I(max)
-4.0         120.0e-3    60.0e-3     160.0e-3
 8.0        -240.0e-3  -120.0e-3    -320.0e-3
[GND Clamp]
-4.0          -2.0e-3    -1.0e-3      -3.0e-3
 8.0          -2.0e-3    -1.0e-3      -3.0e-3
[POWER Clamp]
-4.0          -1.0e-3     0.0          0.0
 8.0           5.0e-3     3.0e-3       6.0e-3
|
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
V_fixture_min = 0.0
V_fixture_max = 0.0
| time      V(typ)      V(min)      V(max)
0.0        -0.01092    -0.01887    -0.01151
1.0e-9      1.0         0.6         1.2
2.0e-9      1.98687     1.27338     2.40672
[Rising Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3.0
V_fixture_max = 3.6
| time      V(typ)      V(min)      V(max)
0.0         1.09832     1.49057     1.02446
1.0e-9      2.2         2.2         2.3
2.0e-9      3.32020     3.00000     3.61681
[Falling Waveform]
R_fixture = 50
V_fixture = 0.0
V_fixture_min = 0.0
V_fixture_max = 0.0
| time      V(typ)      V(min)      V(max)
0.0         1.98687     1.27338     2.40672
1.0e-9      1.0         0.6         1.2
2.0e-9     -0.01092    -0.01887    -0.01151
[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3.0
V_fixture_max = 3.6
| time      V(typ)      V(min)      V(max)
0.0         3.32020     3.00000     3.61681
1.0e-9      2.2         2.2         2.3
2.0e-9      1.09832     1.49057     1.02446
|
[End]
