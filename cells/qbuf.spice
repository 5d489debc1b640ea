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

* TRIM CODE INVERTERS
XT0P trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
XT0N trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter
XT1P trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
XT1N trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter
XT2P trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
XT2N trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter
XT3P trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
XT3N trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter
XT4P trimb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
XT4N trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter
XT5P trimb5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
XT5N trimb5 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter

* TAIL TRIM
* The steering current follows (72 + code) PMOS units on n2 over (135 - code) NMOS diode units, so
* each step of the code is a near-constant ratio (1.93 to 2.12%) and the code spans 0.40 to 1.40 times
* the current at code 46.5. Each group of units has its own rail switch, as wide per unit as the
* others, so every unit sees the same drop.
XPWB pw_base vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=72 mult=72 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; always on, as the bit switches
XPUB tn n2 pw_base vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=72 mult=72 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 72 units, long for a small share of the reference current
XPW0 pw0 trimb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one unit's switch
XPU0 tn n2 pw0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; one unit
XPW1 pw1 trimb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two units' switch
XPU1 tn n2 pw1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; two units
XPW2 pw2 trimb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; four units' switch
XPU2 tn n2 pw2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=4 mult=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; four units
XPW3 pw3 trimb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; eight units' switch
XPU3 tn n2 pw3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=8 mult=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; eight units
XPW4 pw4 trimb4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 16 units' switch
XPU4 tn n2 pw4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=16 mult=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 16 units
XPW5 pw5 trimb5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 32 units' switch
XPU5 tn n2 pw5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=32 mult=32 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 32 units

* A set bit switches its NMOS diode units off.
XNUB tn tn nw_base vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=72 mult=72 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 72 units, near 1 uA each at the middle code
XNWB nw_base vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=72 mult=72 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; always on, as the bit switches
XNU0 tn tn nw0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; one unit
XNW0 nw0 trimb0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; one unit's switch
XNU1 tn tn nw1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; two units
XNW1 nw1 trimb1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; two units' switch
XNU2 tn tn nw2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 mult=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; four units
XNW2 nw2 trimb2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; four units' switch
XNU3 tn tn nw3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=8 mult=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; eight units
XNW3 nw3 trimb3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; eight units' switch
XNU4 tn tn nw4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=16 mult=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 16 units
XNW4 nw4 trimb4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 16 units' switch
XNU5 tn tn nw5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=32 mult=32 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 32 units
XNW5 nw5 trimb5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=32 mult=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 32 units' switch

* The mirror out of the diode units feeds the steering mirror's own diode.
XNM n3 tn nw_mirror vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=53 mult=53 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 53 units, about 35 uA at the middle code
XNWM nw_mirror vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=53 mult=53 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; always on, as the bit switches
XPD n3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 16 um, 1/9 of the steering pair's sources
XCN3 vdd n3 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, n3 follows the supply's edges as the steering sources' gates must

* STEERING PAIR
XMS4A s n3 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; 9 x XPD units
XMS4B s n3 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; 9 x XPD units
XMS4C s n3 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; 9 x XPD units
XMS4D s n3 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; 9 x XPD units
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
