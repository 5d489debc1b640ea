* sro
.subckt sro outp outn tail vss

* CROSS-COUPLED PAIR
XM1 outp outn src vss sky130_fd_pr__nfet_01v8 w=34 l=0.35 ad=9.86 as=9.86 pd=68.58 ps=68.58 ; wide for a low current density, so gm keeps up with the current at ss_hot
XM2 outn outp src vss sky130_fd_pr__nfet_01v8 w=34 l=0.35 ad=9.86 as=9.86 pd=68.58 ps=68.58 ; matches XM1

* TAIL
XM3 src tail vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.3 ad=34.8 as=34.8 pd=240.58 ps=240.58 ; 13.6 x the qbuf diode, wide for a low Vdsat under the pair

* TANK CAPACITORS
* Tuning size, to be retuned when the stand-in loads are replaced by the real ones. The two halves
* are drawn in opposite orientation so that each tank node sees one top and one bottom plate.
XC1 outp outn sky130_fd_pr__cap_mim_m3_1 w=14.2 l=14.2 ; 2.44 GHz at tt with the extracted wiring and 60 fF per side
XC2 outn outp sky130_fd_pr__cap_mim_m3_1 w=14.2 l=14.2 ; 2.44 GHz at tt with the extracted wiring and 60 fF per side

.ends sro
