.subckt ring iref code0 code1 code2 code3 code4 code5 tapa tapb qclk vdd vss

* REFERENCE
* Reference and base are groups of 0.84/8 fingers. Same width and L bin as the
* units, so their ratios hold over corners. m with an equal mult gives the group's mismatch.
XREF iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=27 mult=27 $ 27 fingers give 0.3 uA per unit from 20 uA
XBASE ctl iref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=26 mult=26 $ 26 fingers set f0

* DAC UNITS
* Each bit is one instance of 2^n units of 0.84/20 with m and an equal mult. The kit divides the
* threshold mismatch by sqrt(l w mult), so each bit draws the mismatch of its whole group, as separate
* units would, at one device evaluation a bit. At 0.42/20 the ss model stops with a negative pclm.
XU0 dac0 iref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 mult=1 $ one unit
XU1 dac1 iref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2 mult=2 $ two units
XU2 dac2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4 mult=4 $ four units
XU3 dac3 iref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=8 mult=8 $ eight units
XU4 dac4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16 mult=16 $ 16 units
XU5 dac5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32 mult=32 $ 32 units

* BIT SWITCHES
XS0 dac0 code0 ctl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit
XS1 dac1 code1 ctl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two units
XS2 dac2 code2 ctl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four units
XS3 dac3 code3 ctl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ eight units
XS4 dac4 code4 ctl vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 16 units, wider for a small drop
XS5 dac5 code5 ctl vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 32 units, wider for a small drop

* CONTROL MIRRORS
XPC ctl ctl vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ twice a stage source, so each stage gets half of the DAC sum
XPN nctl ctl vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one stage current into the NMOS diode
XNC nctl nctl vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ same as a stage sink

* RAIL HOLDS
* The mirror gates are held to their own rails, so a supply step leaves the stage currents alone. ctl
* still carries several hundred fF to ground from the DAC's wiring, so stage 2, which times the
* on-phase, takes its bias from ctl2, filtered from ctl and loaded by VDD only. Each held node is a
* top plate, so the bottom plate's substrate capacitance lands on a rail.
XCCTL ctl vdd sky130_fd_pr__cap_mim_m3_1 w=110 l=36.2 $ 8 pF
XCCTL2 ctl2 vdd sky130_fd_pr__cap_mim_m3_1 w=110 l=8.9 $ 2 pF
XCNCTL nctl vss sky130_fd_pr__cap_mim_m3_1 w=110 l=4.4 $ 1 pF, the sinks set only the off-phase
XRF ctl2 vdd ctl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 12 kohm in triode, gate on VDD so its Vgs is the held Vsg

* START-UP
* Charged by the DAC current alone, the holds would take about 400 ns. While ctl is short of its
* final Vsg, the sensor loses to one reference finger and start pulls ctl and ctl2 down. At code 0
* the sensor carries about four times that finger's current, so start is low in operation.
XKS sensed ctl vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sensor, a copy of a detector load
XKR sensed iref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one reference finger
XPKI start sensed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XNKI start sensed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XKN ctl start vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulls ctl about 40 mV/ns
XKN2 ctl2 start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps ctl2 close behind ctl

* STAGES
* Every stage detects its ramp with a common-source NMOS and a mirrored PMOS load, which has one
* threshold for both edges. A CMOS inverter would add a dead zone at ss_cold (Vtn + |Vtp| above 1.62 V).
* Stages 1 and 3 invert twice more, so that the on-phase is stage 2's rising ramp, from gate2 falling
* to gate3 rising, while gate1 still falls one stage delay before it and gate4 rises one stage delay
* after it. That ramp starts from ground and ends at an NMOS threshold, so VDD does not enter it.

* stage 1
XP1W high1 gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rail-side switch shares no charge into the ramp, wide for a small drop
XP1S ramp1 ctl high1 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ source, low overdrive keeps ctl high enough for the units at 1.62 V
XN1S ramp1 nctl low1 vss sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ sink, same as the NMOS diode
XN1W low1 gate1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rail-side switch, wide for a small drop
XC1 ramp1 vss sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 $ about 85 fF, with about 12 fF of drawn wiring sets the stage delay
XP1T sense1 ctl vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ load of a few uA from ctl
XN1T sense1 ramp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ threshold near Vtn, little gate load on the ramp
XP1B mid1 sense1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XN1B mid1 sense1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XP1D gate2 mid1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, second inversion keeps the stage non-inverting
XN1D gate2 mid1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* stage 2
XP2W high2 gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rail-side switch shares no charge into the ramp, wide for a small drop
XP2S ramp2 ctl2 high2 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ source, same as the others but biased from ctl2
XN2S ramp2 nctl low2 vss sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ sink, same as the NMOS diode
XN2W low2 gate2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rail-side switch, wide for a small drop
XC2 ramp2 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, larger than the others for an on-phase near 11 ns at tt
XP2T sense2 ctl2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ load of a few uA from ctl2
XN2T sense2 ramp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ threshold near Vtn, little gate load on the ramp
XP2B gate3 sense2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XN2B gate3 sense2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* stage 3
XP3W high3 gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rail-side switch shares no charge into the ramp, wide for a small drop
XP3S ramp3 ctl high3 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ source, low overdrive keeps ctl high enough for the units at 1.62 V
XN3S ramp3 nctl low3 vss sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ sink, same as the NMOS diode
XN3W low3 gate3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rail-side switch, wide for a small drop
XC3 ramp3 vss sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 $ about 85 fF, with about 12 fF of drawn wiring sets the stage delay
XP3T sense3 ctl vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ load of a few uA from ctl
XN3T sense3 ramp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ threshold near Vtn, little gate load on the ramp
XP3B mid3 sense3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XN3B mid3 sense3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XP3D gate4 mid3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, second inversion keeps the stage non-inverting
XN3D gate4 mid3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* stage 4
XP4W high4 gate4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rail-side switch shares no charge into the ramp, wide for a small drop
XP4S ramp4 ctl high4 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ source, low overdrive keeps ctl high enough for the units at 1.62 V
XN4S ramp4 nctl low4 vss sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ sink, same as the NMOS diode
XN4W low4 gate4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rail-side switch, wide for a small drop
XC4 ramp4 vss sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 $ about 85 fF, with about 12 fF of drawn wiring sets the stage delay
XP4T sense4 ctl vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ load of a few uA from ctl
XN4T sense4 ramp4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ threshold near Vtn, little gate load on the ramp
XP4B gate5 sense4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XN4B gate5 sense4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* stage 5
XP5W high5 gate5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rail-side switch shares no charge into the ramp, wide for a small drop
XP5S ramp5 ctl high5 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ source, low overdrive keeps ctl high enough for the units at 1.62 V
XN5S ramp5 nctl low5 vss sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ sink, same as the NMOS diode
XN5W low5 gate5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rail-side switch, wide for a small drop
XC5 ramp5 vss sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 $ about 85 fF, with about 12 fF of drawn wiring sets the stage delay
XP5T sense5 ctl vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ load of a few uA from ctl
XN5T sense5 ramp5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ threshold near Vtn, little gate load on the ramp
XP5B gate1 sense5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XN5B gate1 sense5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* TAPS
* tapa is gate2 inverted and tapb is sense2 inverted, as gate3 is, so tapa AND NOT tapb is the rising
* ramp of stage 2.
XPA tapa gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the qbuf input
XNA tapa gate2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the qbuf input
XPB tapb sense2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the qbuf input
XNB tapb sense2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the qbuf input

* COMPARATOR CLOCK
* Four minimum inversions after gate3 make qclk rise about 0.7 ns after tapb at tt, which itself
* is one inversion after sense2.
XPQ1 clk1 gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, keeps gate3 light
XNQ1 clk1 gate3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps gate3 light
XPQ2 clk2 clk1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XNQ2 clk2 clk1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPQ3 clk3 clk2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XNQ3 clk3 clk2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPQ4 qclk clk3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice minimum for the 20 fF clock load
XNQ4 qclk clk3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum for the 20 fF clock load

.ends ring
