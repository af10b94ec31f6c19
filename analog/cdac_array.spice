.subckt cdac_array b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 top top_lsb rbot2 rbot1 rbot0 vref vss

* UPPER ARRAY ON TOP
* Unit lines typed out by cdac_array.tcl upper
xc9_1 top bot9 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc9_2 top bot9 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc9_3 top bot9 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc9_4 top bot9 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc9_5 top bot9 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc9_6 top bot9 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc9_7 top bot9 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc9_8 top bot9 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc9_9 top bot9 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc9_10 top bot9 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc9_11 top bot9 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc9_12 top bot9 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc9_13 top bot9 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc9_14 top bot9 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc9_15 top bot9 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc9_16 top bot9 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc8_1 top bot8 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc8_2 top bot8 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc8_3 top bot8 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc8_4 top bot8 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc8_5 top bot8 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc8_6 top bot8 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc8_7 top bot8 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc8_8 top bot8 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc7_1 top bot7 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc7_2 top bot7 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc7_3 top bot7 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc7_4 top bot7 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc6_1 top bot6 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc6_2 top bot6 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc5_1 top bot5 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8

* BRIDGE
* Bottom plate on top, so its plate parasitic lands on the large node and top_lsb stays light.
xcbridge top_lsb top sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8

* LOWER ARRAY ON TOP_LSB
* Unit lines typed out by cdac_array.tcl lower
xc4_1 top_lsb bot4 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc4_2 top_lsb bot4 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc4_3 top_lsb bot4 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc4_4 top_lsb bot4 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc4_5 top_lsb bot4 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc4_6 top_lsb bot4 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc4_7 top_lsb bot4 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc4_8 top_lsb bot4 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc4_9 top_lsb bot4 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc4_10 top_lsb bot4 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc4_11 top_lsb bot4 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc4_12 top_lsb bot4 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc4_13 top_lsb bot4 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc4_14 top_lsb bot4 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc4_15 top_lsb bot4 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc4_16 top_lsb bot4 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc3_1 top_lsb bot3 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc3_2 top_lsb bot3 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc3_3 top_lsb bot3 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc3_4 top_lsb bot3 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc3_5 top_lsb bot3 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc3_6 top_lsb bot3 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc3_7 top_lsb bot3 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc3_8 top_lsb bot3 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc2_1 top_lsb bot2 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc2_2 top_lsb bot2 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc2_3 top_lsb bot2 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc2_4 top_lsb bot2 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc1_1 top_lsb bot1 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc1_2 top_lsb bot1 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xc0_1 top_lsb bot0 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8

* RANGE CAPACITORS
* Unit lines typed out by cdac_array.tcl range
xcr2_1 top rbot2 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xcr1_1 top rbot1 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xcr0_1 top rbot0 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8

* BOTTOM-PLATE DRIVERS
* Inverters from VREF, so a set bit pulls its plates to ground. Each bit gets 2 um of PMOS and 0.5 um of NMOS
* a unit, the same time constant on every bit, and the array settles with a tail of about 0.4 ns at ss, -20 C.
xpd9 bot9 b9 vref vref sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xnd9 bot9 b9 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpd8 bot8 b8 vref vref sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnd8 bot8 b8 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd7 bot7 b7 vref vref sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnd7 bot7 b7 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd6 bot6 b6 vref vref sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd6 bot6 b6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd5 bot5 b5 vref vref sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd5 bot5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd4 bot4 b4 vref vref sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xnd4 bot4 b4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpd3 bot3 b3 vref vref sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnd3 bot3 b3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd2 bot2 b2 vref vref sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnd2 bot2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd1 bot1 b1 vref vref sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd1 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd0 bot0 b0 vref vref sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd0 bot0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends cdac_array
