.subckt lna rfin src out dummy ibias vdd vss

* INPUT DEVICE AND CASCODE
XM1 mid1 gate src vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=12 ad=10.4 as=12.2 pd=3.48 ps=16.1 ; 12 times MB1 for 1.2 mA, gm about 14 mS
XM2 out ibias mid1 vss sky130_fd_pr__nfet_01v8 w=72 l=0.4 nf=12 ad=10.4 as=12.2 pd=3.48 ps=16.1 ; 12 times MB2, long for a low output conductance on the tank
XCblock rfin gate sky130_fd_pr__cap_mim_m3_1 w=45 l=45 ; 4 pF DC block, -j16 ohm taken up by the gate coil
XCex gate src sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 0.39 pF, with Cgs about 0.5 pF
XRg nbias gate vss sky130_fd_pr__res_high_po w=0.35 l=20 ; about 19 kohm, far above the source

* DUMMY HALF ON TANK N
XM3 mid2 gdum vss vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=12 ad=10.4 as=12.2 pd=3.48 ps=16.1 ; copy of M1
XM4 dummy ibias mid2 vss sky130_fd_pr__nfet_01v8 w=72 l=0.4 nf=12 ad=10.4 as=12.2 pd=3.48 ps=16.1 ; copy of M2
XRd nbias gdum vss sky130_fd_pr__res_high_po w=0.35 l=20 ; copy of Rg
XCd gdum vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; 1.25 pF, 52 ohm at 2.44 GHz against 19 kohm

* BIAS MIRROR
* Low-voltage cascode mirror. The reference current through Rcas lifts the
* cascode gate above the diode, so MB1 sits at the drain voltage of M1.
XRcas ibias nbias vss sky130_fd_pr__res_high_po w=0.5 l=5 ; about 4 kohm, 0.4 V at 100 uA
XMB2 nbias ibias nmir vss sky130_fd_pr__nfet_01v8 w=6 l=0.4 ad=1.74 as=1.74 pd=12.6 ps=12.6 ; one finger of M2
XMB1 nmir nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 ; one finger of M1
XCb nbias vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; 1.25 pF, filters the diode noise before Rg
XCc ibias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF, holds the cascode gates at AC ground

* WIRE LOADS
Cwire_out out vss 20f ; wire load
Cwire_dummy dummy vss 20f ; wire load
Cwire_rfin rfin vss 30f ; wire load
Cwire_src src vss 20f ; wire load
.ends lna
