.subckt replica_bias ibias vref vbn1 vbn2 vcas vcmp vrst avdd vss

* IBIAS MIRROR
XMib ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA diode
XMamp_tail amp_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 2.5 uA, slew only matters after start-up

* ERROR AMPLIFIER
* The replica output is held at vcmp, so the preamp drop is a third of AVDD - vcmp.
XMamp_sense amp_mirror sense amp_tail vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ low gm sets the loop bandwidth, lvt for headroom at vcmp
XMamp_ref vbn1 vcmp amp_tail vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMamp_diode amp_mirror amp_mirror avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for output resistance
XMamp_out vbn1 amp_mirror avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCcomp vbn1 vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF, dominant pole near 8 MHz, also holds vbn1 against tail kickback

* START-UP
* While the replica is still off its output sits near AVDD, and this follower lifts vbn1 to about
* 0.4 V long before the amplifier could slew there. It is cut off once the replica output reaches vcmp.
XMstart avdd sense vbn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges vbn1 in tens of ns

* REPLICA HALF
* Half of a stage 1 half at the same current density, with six load units for three times the drop.
XMreplica_tail replica_tail vbn1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ one preamp tail unit
XMreplica_in replica_drain vcmp replica_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half an input device
XMreplica_cas sense vcas replica_drain vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a cascode
XMreplica_keep replica_drain vbn1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half a keep-alive
XRreplica1 avdd replica_1 vss sky130_fd_pr__res_high_po w=1 l=43 $ preamp load units
XRreplica2 replica_1 replica_2 vss sky130_fd_pr__res_high_po w=1 l=43
XRreplica3 replica_2 replica_3 vss sky130_fd_pr__res_high_po w=1 l=43
XRreplica4 replica_3 replica_4 vss sky130_fd_pr__res_high_po w=1 l=43
XRreplica5 replica_4 replica_5 vss sky130_fd_pr__res_high_po w=1 l=43
XRreplica6 replica_5 sense vss sky130_fd_pr__res_high_po w=1 l=43

* STAGE 2 BIAS
XRbn2 vbn1 vbn2 vss sky130_fd_pr__res_high_po w=0.5 l=30 $ 20 kohm, separates stage 2 kickback from vbn1
XCbn2 vbn2 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 10 ns with the resistor

* CASCODE BIAS
* vcas at VREF leaves the stage 1 input pair about 0.18 V of drain-source voltage.
XRcas vref vcas vss sky130_fd_pr__res_high_po w=0.5 l=60 $ 40 kohm, filters DAC steps on VREF
XCcas vcas vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 20 ns with the resistor

* VCMP DIVIDER
XRvt vref vcmp vss sky130_fd_pr__res_high_po w=0.5 l=49 $ four 33 kohm units, 9 uA from VREF
XRvb1 vcmp vcmp_1 vss sky130_fd_pr__res_high_po w=0.5 l=49
XRvb2 vcmp_1 vcmp_2 vss sky130_fd_pr__res_high_po w=0.5 l=49
XRvb3 vcmp_2 vss vss sky130_fd_pr__res_high_po w=0.5 l=49
* A compensated divider: the capacitors split VREF in the same 3 to 1 ratio as the resistors, so vcmp
* follows a DAC step on VREF at once, as the array does, and the comparison stays ratiometric at every
* strobe. A plain capacitor to ground would low-pass vcmp and leave it lagging VREF by up to 0.3 mV at
* the window decisions. The lower capacitor is 40 fF short of a third of the upper one for the gates and
* wiring on vcmp.
XCvcmp_top vref vcmp sky130_fd_pr__cap_mim_m3_1 w=27 l=28 $ 1.5 pF, holds vcmp against the preamplifier's kickback with the lower one
XCvcmp_bottom vcmp vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15.3 $ 0.46 pF

* RESET LEVEL DIVIDER
* The same divider again, for the reset of cmp_in alone. At the end of a conversion top moves to the
* tracking word's level before the iso switch has opened, and the reset switch then returns that charge
* here and not into vcmp, which the preamplifier compares against. The two outputs differ only by
* resistor mismatch, which calibration removes with the rest of the offset.
XRrt vref vrst vss sky130_fd_pr__res_high_po w=0.5 l=49 $ same units as the vcmp divider, 9 uA from VREF
XRrb1 vrst vrst_1 vss sky130_fd_pr__res_high_po w=0.5 l=49
XRrb2 vrst_1 vrst_2 vss sky130_fd_pr__res_high_po w=0.5 l=49
XRrb3 vrst_2 vss vss sky130_fd_pr__res_high_po w=0.5 l=49
XCvrst vrst vss sky130_fd_pr__cap_mim_m3_1 w=27 l=28 $ 1.5 pF, a dump of 40 fC recovers to a few mV before the next connect

* WIRE LOADS (estimates)
Camp_tail amp_tail vss 1f
Camp_mirror amp_mirror vss 1f
Csense sense vss 2f
Creplica_tail replica_tail vss 1f
Creplica_drain replica_drain vss 1f
Creplica_1 replica_1 vss 0.5f
Creplica_2 replica_2 vss 0.5f
Creplica_3 replica_3 vss 0.5f
Creplica_4 replica_4 vss 0.5f
Creplica_5 replica_5 vss 0.5f
Cvcmp_1 vcmp_1 vss 0.5f
Cvcmp_2 vcmp_2 vss 0.5f
Cvrst_1 vrst_1 vss 0.5f
Cvrst_2 vrst_2 vss 0.5f

.ends replica_bias
