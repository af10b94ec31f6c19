.subckt sample_switch vin vcal_lo vcal_hi sel_lo sel_hi track connect vs top cmp_in vcmp avdd vss

* INPUT MUX
* Wide because it stays closed through the sampling instant, so its charge never reaches top. About 270 ohm
* at 1 V (ss, -20 C), which leaves the whole tracking path with the 2 kohm source below 2.4 kohm.
xnmi vin gin vs vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpmi vin gin_b vs avdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 ad=14.5 as=14.5 pd=100.58 ps=100.58
xnml vcal_lo glo vs vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpml vcal_lo glo_b vs avdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 ad=14.5 as=14.5 pd=100.58 ps=100.58
xnmh vcal_hi ghi vs vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpmh vcal_hi ghi_b vs avdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 ad=14.5 as=14.5 pd=100.58 ps=100.58

* MUX DECODE
* sel_hi wins if both selects are high, so the two calibration inputs are never joined.
xpdl lo_b sel_lo avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndl lo_b sel_lo vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdh ghi_b sel_hi avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndh ghi_b sel_hi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbh ghi ghi_b avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbh ghi ghi_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gin = nor(sel_lo, sel_hi)
xpia gin_mid sel_lo avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpib gin sel_hi gin_mid avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnia gin sel_lo vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnib gin sel_hi vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpii gin_b gin avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnii gin_b gin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* glo = nor(lo_b, sel_hi)
xpla glo_mid lo_b avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplb glo sel_hi glo_mid avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnla glo lo_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnlb glo sel_hi vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpli glo_b glo avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnli glo_b glo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SAMPLE SWITCH
* A bootstrapped NMOS rather than a transmission gate. top is isolated after sampling and returns to VCMP
* for every input, so only the total charge sampled onto it counts and dummies on top cannot cancel the
* switch's injection. The PMOS half of a transmission gate injects a channel charge that appears only above
* about 0.5 V, a bow of 1.8 LSB in the raw INL. With the gate held one boost voltage above vs, the channel
* charge changes with VIN only through body effect and the boost loss, both nearly linear.
* The gate rises to VIN plus about 1.6 V, above AVDD, which is the usual practice for this switch. Gate to
* source and gate to drain stay within AVDD on every device in steady state, because the pass devices sit
* in a well tied to boost_top, the discharge path is cascoded, and the channel is at VIN whenever the gate
* is high. Edges peak at about 2.0 V at ff, as the connect logic of this cell does.
* About 110 ohm over the input range at every corner. At 0.18 um the hold droop at ff, 85 C stays near
* 0.1 LSB over 400 ns.
xnsa vs sample_gate top vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58

* BOOTSTRAP
* About 200 fF, so the gate load takes only a tenth of the boost.
xcboot boost_top boost_bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* The input follower is weak on purpose. When the gate is pulled down the boost charge flows through it,
* and its resistance keeps that current from pulling vs while the switch is still closing.
xnbi vs sample_gate boost_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbo boost_bottom park vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbc boost_top sample_gate avdd boost_top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbg sample_gate pass_gate boost_top boost_top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpg pass_gate charge boost_bottom vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xppg pass_gate charge avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xngc sample_gate avdd discharge_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xngo discharge_mid discharge vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SAMPLE PHASES
* charge connects the boost capacitor to the gate and discharge grounds the gate, break-before-make on
* both edges. The gate opens three stages after track falls, before the range switches in cdac_switches.
* park holds boost_bottom at ground until the gate has charged, else the bottom plate is dragged below
* ground, and grounds it again together with discharge.
xpt1 t1 track avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnt1 t1 track vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt2 t2 t1 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt2 t2 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpt3 t3 t2 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt3 t3 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpt4 t4 t3 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt4 t4 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpt5 t5 t4 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt5 t5 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpt6 t6 t5 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt6 t6 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpt7 t7 t6 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt7 t7 t6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpt8 t8 t7 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt8 t8 t7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpt9 t9 t8 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt9 t9 t8 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpt10 t10 t9 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt10 t10 t9 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* charge = and(track, t2)
xpca charge_b track avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcb charge_b t2 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnca charge_b track charge_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncb charge_mid t2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpci charge charge_b avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnci charge charge_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* discharge = nor(track, t2)
* Slow falling edge, so the pull-down's channel charge leaves through vss and the gate does not dip
* below ground.
xpda discharge_pull track avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdb discharge t2 discharge_pull avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnda discharge track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xndb discharge t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* park = nand(t2, t10)
xppa park t2 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xppb park t10 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnpa park t2 park_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnpb park_mid t10 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ISOLATION AND RESET
* The iso switch is about 3 kohm at VCMP (ss, -20 C), a 0.15 ns pole with the preamplifier input.
xnis top iso cmp_in vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpis top iso_b cmp_in avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnrs cmp_in rst vcmp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprs cmp_in rst_b vcmp avdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* CONNECT PHASES
* con_d is connect delayed by four stages. The iso switch closes only when both are high and the reset
* switch only when both are low, which keeps them break-before-make on both edges.
xpc1 con1 connect avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc1 con1 connect vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc2 con2 con1 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc2 con2 con1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc3 con3 con2 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc3 con3 con2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc4 con_d con3 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc4 con_d con3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* iso_b = nand(connect, con_d)
xpna iso_b connect avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpnb iso_b con_d avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnna iso_b connect iso_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnnb iso_mid con_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpni iso iso_b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnni iso iso_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* rst = nor(connect, con_d)
xpra rst_mid connect avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprb rst con_d rst_mid avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnra rst connect vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnrb rst con_d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpri rst_b rst avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnri rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* WIRE LOADS (estimates)
cgin gin vss 6f
cgin_b gin_b vss 6f
cglo glo vss 6f
cglo_b glo_b vss 6f
cghi ghi vss 6f
cghi_b ghi_b vss 6f
clo_b lo_b vss 1f
cgin_mid gin_mid vss 0.5f
cglo_mid glo_mid vss 0.5f
csample_gate sample_gate vss 2f
cboost_top boost_top vss 2f
cboost_bottom boost_bottom vss 2f
cpass_gate pass_gate vss 1f
cdischarge_mid discharge_mid vss 0.5f
ct1 t1 vss 1f
ct2 t2 vss 1f
ct3 t3 vss 1f
ct4 t4 vss 1f
ct5 t5 vss 1f
ct6 t6 vss 1f
ct7 t7 vss 1f
ct8 t8 vss 1f
ct9 t9 vss 1f
ct10 t10 vss 1f
ccharge charge vss 2f
ccharge_b charge_b vss 1f
ccharge_mid charge_mid vss 0.5f
cdischarge discharge vss 2f
cdischarge_pull discharge_pull vss 0.5f
cpark park vss 1f
cpark_mid park_mid vss 0.5f
ccon1 con1 vss 1f
ccon2 con2 vss 1f
ccon3 con3 vss 1f
ccon_d con_d vss 2f
ciso iso vss 2f
ciso_b iso_b vss 2f
ciso_mid iso_mid vss 0.5f
crst rst vss 2f
crst_b rst_b vss 2f
crst_mid rst_mid vss 0.5f

.ends sample_switch
