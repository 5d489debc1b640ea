* sro
.subckt sro outp outn tail tank0 tank1 tank2 tank3 vss

* CROSS-COUPLED PAIR
XM1 outp outn src vss sky130_fd_pr__nfet_01v8 w=34 l=0.35 ad=9.86 as=9.86 pd=68.58 ps=68.58 ; wide for a low current density, so gm keeps up with the current at ss_hot
XM2 outn outp src vss sky130_fd_pr__nfet_01v8 w=34 l=0.35 ad=9.86 as=9.86 pd=68.58 ps=68.58 ; matches XM1

* TAIL
XM3 src tail vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.3 ad=34.8 as=34.8 pd=240.58 ps=240.58 ; 13.6 x the qbuf diode, wide for a low Vdsat under the pair

* TANK CAPACITORS
* The two halves are drawn in opposite orientation so that each tank node sees one top and one bottom plate.
XC1 outn outp sky130_fd_pr__cap_mim_m3_1 w=12.49 l=12.49 ; centres the trim range, so that ss_cold and ff_hot end equally far from 2.44 GHz
XC2 outp outn sky130_fd_pr__cap_mim_m3_1 w=12.49 l=12.49 ; matches XC1

* TRIM BANK, TANK P
* A code pin at VDD switches its units to vss, so a higher code lowers the frequency. Every bit is built
* from one unit size, so its weight follows the unit over the cap corners.
XCP0 p0 outp sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15 m=1 mult=1 ; unit, sized for the corner spread of the tank (steps of 14 to 20 MHz)
XCP1 p1 outp sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15 m=2 mult=2
XCP2 p2 outp sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15 m=4 mult=4
XCP3 p3 outp sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15 m=8 mult=8
XSP0 p0 tank0 vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 m=2 ad=3.02 as=3.02 pd=13.08 ps=13.08 ; fingers 1.1 um wider than the others, so the LSB is 2% light and the three top steps come out even
XSP1 p1 tank1 vss vss sky130_fd_pr__nfet_01v8 w=11.5 l=0.15 m=4 ad=2.76 as=2.76 pd=11.98 ps=11.98 ; 23 um a unit keeps the bank's loss under 7% of the tank's at ss_hot
XSP2 p2 tank2 vss vss sky130_fd_pr__nfet_01v8 w=12.2 l=0.15 m=8 ad=2.93 as=2.93 pd=12.68 ps=12.68 ; fingers 0.7 um wider, which takes out the 1.5% that bit 2's wiring adds to its weight
XSP3 p3 tank3 vss vss sky130_fd_pr__nfet_01v8 w=11.5 l=0.15 m=16 ad=2.76 as=2.76 pd=11.98 ps=11.98
* An off switch leaves its node floating, and the tank swing would then forward-bias the drain and turn
* the switch on at the negative peaks. A weak PMOS from the tank node holds the node at VDD instead.
XUP0 p0 tank0 outp outp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.32 as=0.16 pd=1.94 ps=1.18 ; about 20 kohm; the four cost 0.6% of the tank's conductance at code 0, and the reverse bias adds 26 MHz at the top
XUP1 p1 tank1 outp outp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.32 as=0.16 pd=1.94 ps=1.18
XUP2 p2 tank2 outp outp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.32 as=0.16 pd=1.94 ps=1.18
XUP3 p3 tank3 outp outp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.32 as=0.16 pd=1.94 ps=1.18

* TRIM BANK, TANK N
XCN0 n0 outn sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15 m=1 mult=1
XCN1 n1 outn sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15 m=2 mult=2
XCN2 n2 outn sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15 m=4 mult=4
XCN3 n3 outn sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15 m=8 mult=8
XSN0 n0 tank0 vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 m=2 ad=3.02 as=3.02 pd=13.08 ps=13.08
XSN1 n1 tank1 vss vss sky130_fd_pr__nfet_01v8 w=11.5 l=0.15 m=4 ad=2.76 as=2.76 pd=11.98 ps=11.98
XSN2 n2 tank2 vss vss sky130_fd_pr__nfet_01v8 w=12.2 l=0.15 m=8 ad=2.93 as=2.93 pd=12.68 ps=12.68
XSN3 n3 tank3 vss vss sky130_fd_pr__nfet_01v8 w=11.5 l=0.15 m=16 ad=2.76 as=2.76 pd=11.98 ps=11.98
XUN0 n0 tank0 outn outn sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.32 as=0.16 pd=1.94 ps=1.18
XUN1 n1 tank1 outn outn sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.32 as=0.16 pd=1.94 ps=1.18
XUN2 n2 tank2 outn outn sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.32 as=0.16 pd=1.94 ps=1.18
XUN3 n3 tank3 outn outn sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.32 as=0.16 pd=1.94 ps=1.18

.ends sro
