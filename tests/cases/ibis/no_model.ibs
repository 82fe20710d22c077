[IBIS Ver]      5.1
[File Name]     no_model.ibs
[File Rev]      1.0
[Source]        Written here as a test input of the tables bench.
[Notes]         A component and its pin, but no [Model].
[Component]     no_model
[Manufacturer]  none
[Package]
R_pkg           0.0       0.0       0.0
L_pkg           0.0       0.0       0.0
C_pkg           0.0       0.0       0.0
[Pin]  signal_name  model_name
1      pad_a        pad_a
|
[End]
