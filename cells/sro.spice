* sro
.subckt sro outp outn tail vss

* CROSS-COUPLED PAIR
XM1 outp outn src vss sky130_fd_pr__nfet_01v8 w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; 18 x the qbuf reference diode, same L and current density
XM2 outn outp src vss sky130_fd_pr__nfet_01v8 w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; 18 x the qbuf reference diode, same L and current density

* TAIL
XM3 src tail vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.3 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; 12 x the qbuf diode, saturated down to 0.35 V at ss_cold

* TANK CAPACITORS
* Tuning size, to be retuned when the stand-in loads are replaced by the real ones. The two halves
* are drawn in opposite orientation so that each tank node sees one top and one bottom plate.
XC1 outp outn sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6 ; tunes the tank to 2.44 GHz with 60 fF per side
XC2 outn outp sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6 ; tunes the tank to 2.44 GHz with 60 fF per side

* WIRE LOADS
Cwire_outp outp vss 15f ; wire load
Cwire_outn outn vss 15f ; wire load
Cwire_src src vss 5f ; wire load
Cwire_tail tail vss 5f ; wire load
.ends sro
