[IBIS Ver]      5.1
| Models whose V-t tables the end-point check of the tables bench refuses, one fault each
[File Name]     endpoint_faults.ibs
[File Rev]      1.0
[Component]     endpoint_faults
[Manufacturer]  none
[Package]
| variable      typ       min       max
R_pkg           0.0       0.0       0.0
L_pkg           0.0       0.0       0.0
C_pkg           0.0       0.0       0.0
[Pin]  signal_name  model_name
1      pad_garbled    pad_garbled
2      pad_na         pad_na
3      pad_no_falling pad_no_falling
4      pad_one_row    pad_one_row
5      pad_reactive   pad_reactive
|
[Model]         pad_garbled
Model_type      Output
[Voltage Range]      3.3  3.0   3.6
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
0.0         0.0         0.0         0.0
1.0e-9      1.9.8       1.2         2.4
[Falling Waveform]
R_fixture = 50
V_fixture = 0.0
0.0         1.98        1.2         2.4
1.0e-9      0.0         0.0         0.0
|
[Model]         pad_na
Model_type      Output
[Voltage Range]      3.3  3.0   3.6
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
0.0         0.0         0.0         0.0
1.0e-9      1.98        1.2         2.4
[Falling Waveform]
R_fixture = 50
V_fixture = 0.0
0.0         1.98        NA          2.4
1.0e-9      0.0         0.0         0.0
|
[Model]         pad_no_falling
Model_type      Output
[Voltage Range]      3.3  3.0   3.6
[Pulldown]
-4.0        -160.0e-3   -80.0e-3    -200.0e-3
 8.0         320.0e-3   160.0e-3     400.0e-3
[Pullup]
-4.0         120.0e-3    60.0e-3     160.0e-3
 8.0        -240.0e-3  -120.0e-3    -320.0e-3
[GND Clamp]
-4.0          -2.0e-3    -1.0e-3      -3.0e-3
 8.0          -2.0e-3    -1.0e-3      -3.0e-3
[POWER Clamp]
-4.0          -1.0e-3     0.0          0.0
 8.0           5.0e-3     3.0e-3       6.0e-3
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
0.0         0.0         0.0         0.0
1.0e-9      1.98        1.2         2.4
|
[Model]         pad_one_row
Model_type      Output
[Voltage Range]      3.3  3.0   3.6
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
0.0         0.0         0.0         0.0
[Falling Waveform]
R_fixture = 50
V_fixture = 0.0
0.0         1.98        1.2         2.4
1.0e-9      0.0         0.0         0.0
|
[Model]         pad_reactive
Model_type      Output
[Voltage Range]      3.3  3.0   3.6
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
C_fixture = 5p
0.0         0.0         0.0         0.0
1.0e-9      1.98        1.2         2.4
[Falling Waveform]
R_fixture = 50
V_fixture = 0.0
C_fixture = 0
L_fixture = 0
0.0         1.98        1.2         2.4
1.0e-9      0.0         0.0         0.0
|
[End]
