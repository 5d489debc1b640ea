.subckt comp inp inn clk out vdd vss

* CLOCK INVERTER
XMci_p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the tail and four resets
XMci_n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half of the PMOS for a mid-rail trip

* STRONGARM LATCH
* PMOS input pair, because the follower outputs sit too low for an NMOS pair
* at ss_cold. A high b means inp was above inn.
XMtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; small drop against the 1 V pair overdrive
XMinp xp inp tail vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.2 ; 8 um2 for 2 mV threshold sigma
XMinn xn inn tail vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.2 ; copy of Minp
XMlp_a a b xp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; regenerates in about 1 ns at ss_cold
XMlp_b b a xn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of Mlp_a
XMln_a a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half of the PMOS, matched drive
XMln_b b a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of Mln_a

* RESET
XMr_a a clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clears a few fF within the reset phase
XMr_b b clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of Mr_a
XMr_xp xp clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of Mr_a
XMr_xn xn clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of Mr_a

* LATCH OUTPUT INVERTERS
* Both latch nodes carry the same load, so neither side is favoured.
XMia_p rn a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum load on the latch
XMia_n rn a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half of the PMOS
XMib_p sn b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of Mia_p
XMib_n sn b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; copy of Mia_n

* SR LATCH
XMs_p1 out sn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives one inv_1 and the other NAND
XMs_p2 out outb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as Ms_p1
XMs_n1 out sn s_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked pair, equal to the PMOS
XMs_n2 s_mid outb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as Ms_n1
XMr_p1 outb rn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of Ms_p1
XMr_p2 outb out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of Ms_p2
XMr_n1 outb rn r_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of Ms_n1
XMr_n2 r_mid out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of Ms_n2

* WIRE LOADS
Cwire_clk clk vss 5f ; wire load
Cwire_out out vss 5f ; wire load
Cwire_a a vss 2f ; wire load
Cwire_b b vss 2f ; wire load
.ends comp
