* qbuf
.subckt qbuf tapa tapb tail trim0 trim1 trim2 trim3 trim4 trim5 vdd vss

* ON-PHASE GATE
XI1P tapbn tapb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
XI1N tapbn tapb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter
XG1PA onn tapa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the inverter
XG1PB onn tapbn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the inverter
XG1NA onn tapa nand1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twice the inverter for the stack
XG1NB nand1 tapbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twice the inverter for the stack
XI2P on onn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sub-ns edge into the follower
XI2N on onn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sub-ns edge into the follower

* SWITCH PHASES
* chg is tapa AND tapb and dump is NOR of the taps. The 10 ns gaps between them keep the two
* switches from ever conducting together.
XH1PA chgn tapa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the inverter
XH1PB chgn tapb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the inverter
XH1NA chgn tapa nand2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twice the inverter for the stack
XH1NB nand2 tapb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twice the inverter for the stack
XH2P chg chgn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
XH2N chg chgn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter
XH3PA nor1 tapa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the inverter for the stack
XH3PB dump tapb nor1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the inverter for the stack
XH3NA dump tapa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter
XH3NB dump tapb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter

* SWITCHED-CAPACITOR REFERENCE
* A beta multiplier with K = 16 whose resistor is the switched MIM, so the reference gm follows
* f C of the MIM. XCN2 slows the mirror: without it the loop has gain above one while XCH holds nr,
* and it settles into a limit cycle of about six quench periods.
XMN1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; same L as the sro pair, minimum width for the lowest gm
XMN2 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.35 ad=1.95 as=1.95 pd=13.98 ps=13.98 ; K = 16 keeps the switched MIM near 5 pF
XSWC nr chg csw vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; settles within the 40 ns phase
XSWD csw dump vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; settles within the 40 ns phase
XCSW csw vss sky130_fd_pr__cap_mim_m3_1 w=50.9 l=50.9 ; 5.2 pF, 19 kohm at 10 MHz, sets x near 2 at tt
XCH nr vss sky130_fd_pr__cap_mim_m3_1 w=50.9 l=50.9 ; equal to XCSW, a smaller hold makes the current depend on the ripple
XCN2 vdd n2 sky130_fd_pr__cap_mim_m3_1 w=63 l=63 ; about 8 pF, 5 pF rang in the L = 1.2 trial
XMP1 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit of the steering mirror
XMP2 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches XMP1

* START VALUE
* At the operating point the switched MIM is open and nr has no other path to ground. While the taps
* are still, idle stays high and XRP holds nr near its final value. The first chg pulse empties
* idle, and XID1 is too weak to lift it again within a period, so XRP is out of circuit from then on.
XID1 idle vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; about 1 uA pull-up
XID2 idle chg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; empties idle within a few ns
XCID idle vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, slow against the pull-up
XRP nr rp vss sky130_fd_pr__res_high_po w=0.5 l=50 ; first period within 10% of final at tt and ss_cold
XRS rp idle vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; on-resistance small against XRP even at ss_cold

* START-UP
XMS1 st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; a few uA pull-up
XMS2 st n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; overpowers the pull-up
XMS3 n2 st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; kick only

* LEVEL SHIFT
* Source followers lower the high level of the steering gates to about 1 V, which still turns
* the PMOS pair off because its common source sits one PMOS Vsg above ground.
XMFA ga onn vdd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast rising edge
XMKA ga n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the reference current
XMFB gb on vdd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast rising edge
XMKB gb n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the reference current

* TAIL TRIM
* The steering current follows (72 + code) NMOS units over (135 - code) PMOS diode units, so each step
* of the code is a near-constant ratio (1.9 to 2.1%) and the code spans 0.40 to 1.40 times the current
* at code 46.5. A set bit switches its NMOS units in and its PMOS units out, so the pins drive the
* switches directly. Each group of units has its own rail switch, as wide per unit as the others, so
* every unit sees the same drop.
XPR tr n2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a copy of the reference current, as XMP2
XNR tr tr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=7 mult=7 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 7 units, sets the units' share of the reference

XNUB n3 tr nw_base vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=72 mult=72 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 72 units
XNWB nw_base vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=72 mult=72 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; always on, as the bit switches
XNU0 n3 tr nw0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; one unit
XNW0 nw0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; one unit's switch
XNU1 n3 tr nw1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; two units
XNW1 nw1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; two units' switch
XNU2 n3 tr nw2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 mult=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; four units
XNW2 nw2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; four units' switch
XNU3 n3 tr nw3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=8 mult=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; eight units
XNW3 nw3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; eight units' switch
XNU4 n3 tr nw4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=16 mult=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 16 units
XNW4 nw4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 16 units' switch
XNU5 n3 tr nw5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=32 mult=32 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 32 units
XNW5 nw5 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=32 mult=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 32 units' switch

XPDB n3 n3 pw_base vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 m=72 mult=72 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 72 diode units, the steering sources' gate
XPWB pw_base vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=72 mult=72 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; always on, as the bit switches
XPD0 n3 n3 pw0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one unit
XPW0 pw0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one unit's switch, on while the bit is low
XPD1 n3 n3 pw1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two units
XPW1 pw1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two units' switch
XPD2 n3 n3 pw2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; four units
XPW2 pw2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; four units' switch
XPD3 n3 n3 pw3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; eight units
XPW3 pw3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; eight units' switch
XPD4 n3 n3 pw4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 16 units
XPW4 pw4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 16 units' switch
XPD5 n3 n3 pw5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 32 units
XPW5 pw5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 32 units' switch
XCN3 vdd n3 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, n3 follows the supply's edges as the steering sources' gates must

* STEERING PAIR
XMS4 s n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 m=144 mult=144 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 144 units of the diode units' size, so the ratio holds at every code
XMSW1 diode ga s vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; keeps s above the diode at ff_cold
XMSW2 vss gb s vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches XMSW1

* TAIL MIRROR
XMD diode diode vss vss sky130_fd_pr__nfet_01v8 w=8.8 l=0.3 ad=2.55 as=2.55 pd=18.18 ps=18.18 ; 1/13.6 of the sro tail, so that a -60 dBm 1 still saturates at ss_hot behind XRT
XMPD diode onn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; empties the diode within 0.5 ns

* TAIL EDGE FILTER
* XRT and the gate of the sro tail stretch the rise of the pair current from about 0.5 to 3 ns.
* With a fast rise, a pair offset of a few mV kicks the tank by as much as a -60 dBm 1 seeds it.
XRT diode tail vss sky130_fd_pr__res_high_po w=1 l=11.4 ; about 4 kohm, 2 kohm left a mismatch sample deciding silent bits as 1s

* WIRE LOADS
Cwire_tail tail vss 10f ; wire load
Cwire_diode diode vss 3f ; wire load
Cwire_n2 n2 vss 5f ; wire load
Cwire_nr nr vss 3f ; wire load
Cwire_csw csw vss 3f ; wire load
Cwire_s s vss 3f ; wire load
Cwire_ga ga vss 3f ; wire load
Cwire_gb gb vss 3f ; wire load
.ends qbuf
