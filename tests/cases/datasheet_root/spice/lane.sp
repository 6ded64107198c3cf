.subckt lane rxp rxn vdd vss iref rst_n ring_req mode_flag trim0 trim1 trim2 trim3 trim4 trim5
+ trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23
+ trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41
+ trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59
+ trim60 trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69 trim70 trim71 trim72 trim73 trim74 trim75 trim76 trim77
+ trim78 trim79 trim80 trim81 trim82 trim83 trim84 trim85 trim86 trim87 trim88 trim89 coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ d10 d11 d12 d13 d14 d15 d16 d17 clk200


xpads rxp rxn vdd vss pads
.ends lane
