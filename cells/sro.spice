* sro
.subckt sro outp outn tail vss

* CROSS-COUPLED PAIR
XM1 outp outn src vss sky130_fd_pr__nfet_01v8 w=26 l=0.35 ad=7.54 as=7.54 pd=52.58 ps=52.58 ; sets x near 1.8 at the 2 mA peak of tt
XM2 outn outp src vss sky130_fd_pr__nfet_01v8 w=26 l=0.35 ad=7.54 as=7.54 pd=52.58 ps=52.58 ; sets x near 1.8 at the 2 mA peak of tt

* TAIL
XM3 src tail vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.3 ad=34.8 as=34.8 pd=240.58 ps=240.58 ; 12 x the qbuf diode, wide for the 3.3 mA peak at ss_hot

* TANK CAPACITORS
* Tuning size, to be retuned when the stand-in loads are replaced by the real ones. The two halves
* are drawn in opposite orientation so that each tank node sees one top and one bottom plate.
XC1 outp outn sky130_fd_pr__cap_mim_m3_1 w=14.66 l=14.66 ; tunes the tank to 2.44 GHz with 60 fF per side
XC2 outn outp sky130_fd_pr__cap_mim_m3_1 w=14.66 l=14.66 ; tunes the tank to 2.44 GHz with 60 fF per side

* WIRE LOADS
Cwire_outp outp vss 15f ; wire load
Cwire_outn outn vss 15f ; wire load
Cwire_src src vss 5f ; wire load
Cwire_tail tail vss 5f ; wire load
.ends sro
