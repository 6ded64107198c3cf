.subckt pad_esd pad core vdd vss

* BOND PAD
cpad pad vss 148f   ; bond pad, because the kit pad model is empty (200 fF with the diodes)

* ESD CLAMPS
xesdp vdd pad vss diodevdd_2kv   ; 2 kV HBM, 23 fF at 0.4 V
xesdn vdd pad vss diodevss_2kv   ; 2 kV HBM, 29 fF at 0.4 V

* STRAP TO CORE
xstrap pad core vss rsil w=6u l=2u   ; 3.8 ohm, strap from the pad cell to the core edge

.ends pad_esd
