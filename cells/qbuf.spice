* qbuf
.subckt qbuf tapa tapb tail vdd vss

* ON-PHASE GATE
XI1P tapbn tapb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
XI1N tapbn tapb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter
XG1PA onn tapa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the inverter
XG1PB onn tapbn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the inverter
XG1NA onn tapa nand1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twice the inverter for the stack
XG1NB nand1 tapbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twice the inverter for the stack
XI2P on onn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sub-ns edge into the follower
XI2N on onn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sub-ns edge into the follower

* CONSTANT-GM REFERENCE
XMN1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.67 l=0.35 ad=0.48 as=0.48 pd=3.92 ps=3.92 ; 1/18 of an sro pair device
XMN2 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=6.68 l=0.35 ad=1.94 as=1.94 pd=13.94 ps=13.94 ; K = 4
XR1 nr vss vss sky130_fd_pr__res_high_po w=1 l=8.2 ; sets the pair gm, 45 dB at tt
XMP1 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; low overdrive keeps XMN2 saturated at 1.62 V
XMP2 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; matches XMP1

* START-UP
* Without XMS3 the reference can stay at zero current (it does at ss_cold). XMS2 holds st near
* ground once n1 is up, so XMS3 is off in operation.
XMS1 st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; a few uA pull-up
XMS2 st n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; overpowers the pull-up
XMS3 n2 st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; kick only

* LEVEL SHIFT
* Source followers lower the high level of the steering gates to about 1 V, which still turns
* the PMOS pair off because its common source sits one PMOS Vsg above ground.
XMFA ga onn vdd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast rising edge
XMKA ga n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; half the reference current
XMFB gb on vdd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast rising edge
XMKB gb n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; half the reference current

* STEERING PAIR
XMS4A s n2 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit of the 3 x steered current
XMS4B s n2 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit of the 3 x steered current
XMS4C s n2 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; unit of the 3 x steered current
XMSW1 tail ga s vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; keeps s above the diode at ff_cold
XMSW2 vss gb s vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches XMSW1

* TAIL MIRROR
XMD tail tail vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 1/12 of the sro tail
XMPD tail onn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; empties the tail gate within 0.5 ns

* WIRE LOADS
Cwire_tail tail vss 10f ; wire load
Cwire_n2 n2 vss 5f ; wire load
Cwire_s s vss 3f ; wire load
Cwire_ga ga vss 3f ; wire load
Cwire_gb gb vss 3f ; wire load
.ends qbuf
