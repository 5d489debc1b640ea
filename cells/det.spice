.subckt det inp inn vth out vdd vss

* FOLLOWERS
XCcp inp gp sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; 133 fF, passes about 0.8 of the tank swing to the gate
XCcn inn gn sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; copy of Ccp
XMp vdd gp out vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.6 ps=32.6 ; 4 um2 for 2 mV threshold sigma, wide to pull the hold up fast
XMn vdd gn out vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.6 ps=32.6 ; copy of Mp
XRbp vbias gp vss sky130_fd_pr__res_high_po w=0.35 l=50 ; 47 kohm, 7 ns with the gate node
XRbn vbias gn vss sky130_fd_pr__res_high_po w=0.35 l=50 ; copy of Rbp

* HOLD NODE
XCh out vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 ; 150 fF, follows a growing tank within a few ns
XRs out vss vss sky130_fd_pr__res_high_po w=0.35 l=107 ; 100 kohm sink, 15 ns with Ch

* GATE BIAS AT 0.95 VTH
* One unit on top and 19 below, all identical, so the ratio holds at every
* corner and the heads cancel.
XRtop vth vbias vss sky130_fd_pr__res_high_po w=1 l=20 ; 6.9 kohm unit, 8.7 uA through the chain
XRbot1 vbias d1 vss sky130_fd_pr__res_high_po w=1 l=20 ; copy of Rtop
XRbot2 d1 d2 vss sky130_fd_pr__res_high_po w=1 l=20 ; copy of Rtop
XRbot3 d2 d3 vss sky130_fd_pr__res_high_po w=1 l=20 ; copy of Rtop
XRbot4 d3 d4 vss sky130_fd_pr__res_high_po w=1 l=20 ; copy of Rtop
XRbot5 d4 d5 vss sky130_fd_pr__res_high_po w=1 l=20 ; copy of Rtop
XRbot6 d5 d6 vss sky130_fd_pr__res_high_po w=1 l=20 ; copy of Rtop
XRbot7 d6 d7 vss sky130_fd_pr__res_high_po w=1 l=20 ; copy of Rtop
XRbot8 d7 d8 vss sky130_fd_pr__res_high_po w=1 l=20 ; copy of Rtop
XRbot9 d8 d9 vss sky130_fd_pr__res_high_po w=1 l=20 ; copy of Rtop
XRbot10 d9 d10 vss sky130_fd_pr__res_high_po w=1 l=20 ; copy of Rtop
XRbot11 d10 d11 vss sky130_fd_pr__res_high_po w=1 l=20 ; copy of Rtop
XRbot12 d11 d12 vss sky130_fd_pr__res_high_po w=1 l=20 ; copy of Rtop
XRbot13 d12 d13 vss sky130_fd_pr__res_high_po w=1 l=20 ; copy of Rtop
XRbot14 d13 d14 vss sky130_fd_pr__res_high_po w=1 l=20 ; copy of Rtop
XRbot15 d14 d15 vss sky130_fd_pr__res_high_po w=1 l=20 ; copy of Rtop
XRbot16 d15 d16 vss sky130_fd_pr__res_high_po w=1 l=20 ; copy of Rtop
XRbot17 d16 d17 vss sky130_fd_pr__res_high_po w=1 l=20 ; copy of Rtop
XRbot18 d17 d18 vss sky130_fd_pr__res_high_po w=1 l=20 ; copy of Rtop
XRbot19 d18 vss vss sky130_fd_pr__res_high_po w=1 l=20 ; copy of Rtop
XCbias vbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF, keeps the tap quiet

* WIRE LOADS
Cwire_inp inp vss 5f ; wire load
Cwire_inn inn vss 5f ; wire load
Cwire_out out vss 10f ; wire load
.ends det
