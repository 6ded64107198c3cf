[IBIS Ver]      7.0
[File Name]     ikadem.ibs
[File Rev]      0.1
[Source]        test case for the datasheet generator
[Component]     ikadem
[Manufacturer]  none
[Package]
| variable  typ     min     max
R_pkg       0.1     NA      NA
L_pkg       0.5nH   NA      NA
C_pkg       0.1pF   NA      NA
[Pin]  signal_name  model_name  R_pin  L_pin  C_pin
1      rxp          rx_in
2      rxn          rx_in
3      vdd          POWER
4      vss          GND
[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max
1           2        50mV   0ns         NA          NA
|
[Model]         rx_in
Model_type      Input
Polarity        Non-Inverting
Vinl = 0.35
Vinh = 0.45
C_comp          350fF   320fF   0.38pF
|
[Voltage Range] 1.2V    1.14V   1.26V
|
| The termination is folded into the clamps: 75 ohm to ground and 150 ohm to vdd at typ,
| 80 and 160 at min, 70 and 140 at max.
[GND Clamp]
| V       I(typ)        I(min)        I(max)
-1.2      -16.0mA       -15.0mA       -17.142857mA
0.0       0.0           0.0           0.0
2.4       32.0mA        30.0mA        34.285714mA
[POWER Clamp]
| V       I(typ)        I(min)        I(max)
-1.2      8.0mA         7.5mA         8.571429mA
0.0       0.0           0.0           0.0
2.4       -16.0mA       -15.0mA       -17.142857mA
[End]
