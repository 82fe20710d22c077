[IBIS Ver]      5.1
[File Name]     gpiov2_lines.ibs
[File Rev]      1.0
[Source]        Written here as a test input of the tables bench.
[Notes]         A model named as the strong sky130_fd_io gpiov2, with a 50 ohm
                pulldown and pullup and no clamp current. Into 50 ohm to 0 V
                each edge swings from 0 V to VDDIO / 2, where the HIGH sum
                meets the load line. The slow-edge model is left out, as it
                is in the flow's file.
[Component]     gpiov2_lines
[Manufacturer]  none
[Package]
R_pkg           0.0       0.0       0.0
L_pkg           0.0       0.0       0.0
C_pkg           0.0       0.0       0.0
[Pin]  signal_name  model_name
1      pad          sky130_fd_io__top_gpiov2_strong
|
[Model]         sky130_fd_io__top_gpiov2_strong
Model_type      I/O
C_comp          1.0e-12   1.0e-12   1.0e-12
Vinl = 0.8
Vinh = 2.0
[Voltage Range]      3.3  3.0   3.6
[Pulldown]
-4.2         -0.084      -0.084      -0.084
 7.2          0.144       0.144       0.144
[Pullup]
-4.2          0.084       0.084       0.084
 7.2         -0.144      -0.144      -0.144
[GND Clamp]
-4.2          0.0         0.0         0.0
 7.2          0.0         0.0         0.0
[POWER Clamp]
-4.2          0.0         0.0         0.0
 7.2          0.0         0.0         0.0
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
0.0           0.0         0.0         0.0
100.0e-9      1.65        1.5         1.8
[Falling Waveform]
R_fixture = 50
V_fixture = 0.0
0.0           1.65        1.5         1.8
100.0e-9      0.0         0.0         0.0
|
[End]
