* Lumped coils, Q = 10 at 2.44 GHz, kept outside the drawn core

* CENTRE-TAPPED TANK COIL
* Two coupled halves as in a centre-tapped spiral. With K = 0.5 each half is 1.433 nH, so the
* differential inductance stays 4.3 nH and its Q stays 10 with 3.3 ohm a half.
.subckt coil_tank p n ct
L1 p mid_p 1.433n
R1 mid_p ct 3.30
R2 ct mid_n 3.30
L2 mid_n n 1.433n
* The winding runs from p through ct on to n, so a differential current aids in both halves.
K12 L1 L2 0.5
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
