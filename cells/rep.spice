.subckt rep vth out vdd vss

* FOLLOWERS
* Gates are coupled to VDD, the common mode of the tank, through the same
* capacitors as in det.
XCcp vdd gp sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; copy of det
XCcn vdd gn sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; copy of det
XMp vdd gp out vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.6 ps=32.6 ; copy of det
XMn vdd gn out vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.6 ps=32.6 ; copy of det
XRbp vth gp vss sky130_fd_pr__res_high_po w=0.35 l=50 ; copy of det
XRbn vth gn vss sky130_fd_pr__res_high_po w=0.35 l=50 ; copy of det

* HOLD NODE
XCh out vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 ; copy of det
XRs out vss vss sky130_fd_pr__res_high_po w=0.35 l=107 ; copy of det

* WIRE LOADS
Cwire_out out vss 10f ; wire load
.ends rep
