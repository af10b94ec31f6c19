.subckt cdac_switches r2 r1 r0 track vs rbot2 rbot1 rbot0 top_lsb vref avdd vss

* RANGE BOTTOMS
* Each bottom plate follows vs through an lvt switch while tracking, and is driven from r[k] by a tri-state
* inverter afterwards. The PMOS gate swings only to VREF, so the PMOS is off at zero gate drive and its
* 0.5 um channel holds the leakage from VREF into vs to about 0.5 uA a switch at ff, 85 C (3 uA at 0.35 um).
* The NMOS gate swings to AVDD through a level shifter: with a gate at VREF the NMOS stopped conducting near
* 0.65 V at ss, -20 C, where the PMOS is still weak, and the range bottoms trailed vs there. With the full
* gate drive W = 4 um is about 1 kohm there, a 0.1 ns pole on one range unit, and releases less channel
* charge into vs than the 10 um that a gate at VREF needed.
xnsw2 rbot2 nsw vs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsw2 rbot2 sw_b vs vref sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpen2 rbot2 en_b rup2 vref sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdr2 rup2 r2 vref vref sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnen2 rbot2 en rdn2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndr2 rdn2 r2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsw1 rbot1 nsw vs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsw1 rbot1 sw_b vs vref sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpen1 rbot1 en_b rup1 vref sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdr1 rup1 r1 vref vref sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnen1 rbot1 en rdn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndr1 rdn1 r1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsw0 rbot0 nsw vs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsw0 rbot0 sw_b vs vref sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpen0 rbot0 en_b rup0 vref sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdr0 rup0 r0 vref vref sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnen0 rbot0 en rdn0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndr0 rdn0 r0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Dummy on vs, half the width of the three NMOS halves, with the opposite gate: it takes back the channel
* charge that they release into vs when tracking ends. Without it vs dips about 60 mV below ground at
* VIN = 0, ff, 85 C, which takes the mux PMOS junctions to 1.95 V.
xnsd vs nsw_b vs vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* TOP_LSB PARKING
* Held at VREF while tracking, where the lower bits are clear. Its gate rises only to VREF, where an lvt
* device would leak about 1 uA into top_lsb during the conversion at ff, 85 C. The standard PMOS keeps the
* full 1.2 V of drive and leaks a few pA. At 4.5 kohm (ss, -20 C) it returns the 40 mV that top couples onto
* top_lsb back to VREF well within the 78 ns of tracking, and its drain keeps top_lsb near 10 fF in all.
xpark top_lsb tb vref vref sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* SWITCH PHASES
* VREF logic on a chain of six inverters from track. The range switches open two stages after track falls,
* after the sample switch in sample_switch, and the drivers start only when their NMOS halves are off.
* When track rises the drivers let go at once and the switches wait for the chain.
xpi1 tb track vref vref sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xni1 tb track vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xpi2 t2 tb vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni2 t2 tb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi3 t3 t2 vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni3 t3 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi4 t4 t3 vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni4 t4 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi5 t5 t4 vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni5 t5 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi6 t6 t5 vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni6 t6 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sw_b = nand(t2, t6)
xpna sw_b t2 vref vref sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpnb sw_b t6 vref vref sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnna sw_b t2 nand_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnnb nand_mid t6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsi sw sw_b vref vref sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsi sw sw_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nsw, nsw_b: sw and its complement on AVDD for the NMOS halves and the dummy. A cross-coupled level
* shifter whose inputs swing to VREF, an AVDD inverter for nsw, and nsw_b inverted from nsw itself, so
* that the dummy turns on just as the NMOS halves turn off (the shifter's rising side is the slow one). The shifter's NMOS are wide and its PMOS long,
* so a 1.2 V input wins at ss, -20 C and 1.71 V. A full-scale step on vs at a track edge couples into nsw
* through the 16 fF of the three NMOS channels and into nsw_b through the dummy's, so each is driven by a
* strong inverter and loaded by a MIM capacitor, which keeps both within 1.95 V of the rails at ff, 1.89 V.
xnls_a ls_b sw vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnls_b ls sw_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpls_a ls_b ls avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpls_b ls ls_b avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Each side's capacitor keeps the other side's fast fall from kicking it beyond the rails
xcls ls vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcls_b ls_b vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xpnh nsw ls_b avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnnh nsw ls_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcnsw nsw vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xpnl nsw_b nsw avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnnl nsw_b nsw vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcnsw_b nsw_b vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* en = nor(track, nsw)
* The drivers start only once the NMOS halves, the last to open behind the level shifter, are off. nsw
* swings to AVDD, which only turns the PMOS of this VREF gate off harder.
xpoa nor_mid track vref vref sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpob en nsw nor_mid vref sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnoa en track vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnob en nsw vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpei en_b en vref vref sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnei en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* WIRE LOADS (estimates)
crup2 rup2 vss 1f
crup1 rup1 vss 1f
crup0 rup0 vss 1f
crdn2 rdn2 vss 1f
crdn1 rdn1 vss 1f
crdn0 rdn0 vss 1f
ctb tb vss 2f
ct2 t2 vss 2f
ct3 t3 vss 1f
ct4 t4 vss 1f
ct5 t5 vss 1f
ct6 t6 vss 2f
cnand_mid nand_mid vss 0.5f
cnor_mid nor_mid vss 0.5f
csw sw vss 4f
csw_b sw_b vss 4f
cls ls vss 1f
cls_b ls_b vss 1f
cnsw nsw vss 4f
cnsw_b nsw_b vss 2f
cen en vss 4f
cen_b en_b vss 4f

.ends cdac_switches
