* Lumped coils, Q = 10 at 2.44 GHz, kept outside the drawn core

* TANK HALF COIL
.subckt coil_tank a b
L1 a mid 2.15n
R1 mid b 3.30
.ends coil_tank

* GATE COIL
.subckt coil_gate a b
L1 a mid 8.1n
R1 mid b 12.42
.ends coil_gate

* DEGENERATION COIL
.subckt coil_degen a b
L1 a mid 1.6n
R1 mid b 2.45
.ends coil_degen
