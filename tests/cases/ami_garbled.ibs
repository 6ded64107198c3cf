[IBIS Ver] 7.0
[File Name] ami_no_library.ibs
[File Rev] 1
[Source] Test input of the AMI bench: a valid receiver model whose executable is not beside it.
[Component] ikadem_case
[Manufacturer] none
[Package]
R_pkg 0 NA NA
L_pkg 0 NA NA
C_pkg 0 NA NA
[Pin] signal_name model_name
1 rxp ikadem_rx_in
2 rxn ikadem_rx_in
[Diff Pin] inv_pin vdiff tdelay_typ tdelay_min tdelay_max
1 2 0.01 0 NA NA
[Model] ikadem_rx_in
Model_type Input
Vinl = 0.35
Vinh = 0.45
Vmeas = 0.4
C_comp 250.0f 240.0f 260.0f
[Voltage Range] 1.2 1.14 1.26
[GND Clamp]
-1.20 -1.60000e-02 -1.60000e-02 -1.60000e-02
 0.00  0.00000e+00  0.00000e+00  0.00000e+00
 0.40  5.33333e-03  5.33333e-03  5.33333e-03
 1.20  1.60000e-02  1.60000e