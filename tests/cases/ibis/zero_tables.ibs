[IBIS Ver]      5.1
[File Name]     zero_tables.ibs
[File Rev]      1.0
[Source]        Written here as a test input of the tables bench.
[Notes]         A model of sg13g2_IOPadOut16mA whose tables hold no current.
                Wherever the pad carries 10 mA or more, the current ratio
                against the kit netlist is 1 / 0.05 = 20. Its V-t tables
                are there so that the end-point check runs before the sweep.
[Component]     zero_tables
[Manufacturer]  none
[Package]
R_pkg           0.0       0.0       0.0
L_pkg           0.0       0.0       0.0
C_pkg           0.0       0.0       0.0
[Pin]  signal_name  model_name
1      pad          sg13g2_IOPadOut16mA
|
[Model]         sg13g2_IOPadOut16mA
Model_type      Output
C_comp          1.0e-12   1.0e-12   1.0e-12
[Voltage Range]      3.3  3.0   3.6
[Pulldown]
-4.2          0.0         0.0         0.0
 7.2          0.0         0.0         0.0
[Pullup]
-4.2          0.0         0.0         0.0
 7.2          0.0         0.0         0.0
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
1.0e-9        1.0         1.0         1.0
[Falling Waveform]
R_fixture = 50
V_fixture = 0.0
0.0           1.0         1.0         1.0
1.0e-9        0.0         0.0         0.0
|
[End]
