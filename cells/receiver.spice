* Receiver top level with the lumped coils

.subckt receiver ant vth iref ibias code0 code1 code2 code3 code4 code5 tank0 tank1 tank2 tank3
+ trim0 trim1 trim2 trim3 trim4 trim5 mute data qclk vdd vss

* INPUT MATCH
Xlg ant rfin coil_gate
Xls src vss coil_degen
Xlna rfin src tankp tankn ibias mute vdd vss lna

* TANK AND OSCILLATOR
Xltank tankp tankn vdd coil_tank
Xsro tankp tankn tail tank0 tank1 tank2 tank3 vss sro

* QUENCH
Xring iref code0 code1 code2 code3 code4 code5 tapa tapb qclk vdd vss ring
Xqbuf tapa tapb tail trim0 trim1 trim2 trim3 trim4 trim5 vdd vss qbuf

* DETECTION AND DECISION
Xdet tankp tankn vth det_out vdd vss det
Xrep vth rep_out vdd vss rep
Xcomp det_out rep_out qclk data vdd vss comp

.ends receiver
