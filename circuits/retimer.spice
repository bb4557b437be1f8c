.subckt retimer vdd vss t0 t1 t2 t3 t4 t5 t6 t7 div d0 d1 d2 d3 d4 d5 fb

* TAP LOADS
* Every tap sees one clock inverter and one clock gate, so the ring phases stay loaded alike.
xtapinv0 t0 vss vss vdd vdd tb0 sky130_fd_sc_hd__clkinv_2   ; tb0 rises with tap 4 and clocks the fire flops
xtapinv1 t1 vss vss vdd vdd tb1 sky130_fd_sc_hd__clkinv_2
xtapinv2 t2 vss vss vdd vdd tb2 sky130_fd_sc_hd__clkinv_2
xtapinv3 t3 vss vss vdd vdd tb3 sky130_fd_sc_hd__clkinv_2
xtapinv4 t4 vss vss vdd vdd tb4 sky130_fd_sc_hd__clkinv_2
xtapinv5 t5 vss vss vdd vdd tb5 sky130_fd_sc_hd__clkinv_2
xtapinv6 t6 vss vss vdd vdd tb6 sky130_fd_sc_hd__clkinv_2
xtapinv7 t7 vss vss vdd vdd tb7 sky130_fd_sc_hd__clkinv_2
xcountclk tb0 vss vss vdd vdd tbd sky130_fd_sc_hd__clkbuf_2   ; twelve counter and hold flops, kept off tb0

* WORD LATCH
* Transparent while div is low and closed by the divider edge, so D is settled long before
* the capture and the logic may change it right after the edge.
xword0 d0 div vss vss vdd vdd w0 wb0 sky130_fd_sc_hd__dlxbn_1   ; minimum latch, its input is static at the capture
xword1 d1 div vss vss vdd vdd w1 wb1 sky130_fd_sc_hd__dlxbn_1
xword2 d2 div vss vss vdd vdd w2 wb2 sky130_fd_sc_hd__dlxbn_1
xword3 d3 div vss vss vdd vdd w3 wb3 sky130_fd_sc_hd__dlxbn_1
xword4 d4 div vss vss vdd vdd w4 wb4 sky130_fd_sc_hd__dlxbn_1
xword5 d5 div vss vss vdd vdd w5 wb5 sky130_fd_sc_hd__dlxbn_1

* DECODE
xcount0 w5 w4 w3 vss vss vdd vdd z0 sky130_fd_sc_hd__nor3_1   ; D below 8
xcount1 w5 w4 wb3 vss vss vdd vdd z1 sky130_fd_sc_hd__nor3_1
xcount2 w5 wb4 w3 vss vss vdd vdd z2 sky130_fd_sc_hd__nor3_1
xcount3 w5 wb4 wb3 vss vss vdd vdd z3 sky130_fd_sc_hd__nor3_1
xphase0 w2 w1 w0 vss vss vdd vdd h0 sky130_fd_sc_hd__nor3_1   ; decode cells drive one or two inputs
xphase1 w2 w1 wb0 vss vss vdd vdd h1 sky130_fd_sc_hd__nor3_1
xphase2 w2 wb1 w0 vss vss vdd vdd h2 sky130_fd_sc_hd__nor3_1
xphase3 w2 wb1 wb0 vss vss vdd vdd h3 sky130_fd_sc_hd__nor3_1
xphase4 wb2 w1 w0 vss vss vdd vdd h4 sky130_fd_sc_hd__nor3_1
xphase5 wb2 w1 wb0 vss vss vdd vdd h5 sky130_fd_sc_hd__nor3_1
xphase6 wb2 wb1 w0 vss vss vdd vdd h6 sky130_fd_sc_hd__nor3_1
xphase7 wb2 wb1 wb0 vss vss vdd vdd h7 sky130_fd_sc_hd__nor3_1
xnow0 z0 h0 vss vss vdd vdd nowb0 sky130_fd_sc_hd__nand2_1   ; one fire flop each
xnow1 z0 h1 vss vss vdd vdd nowb1 sky130_fd_sc_hd__nand2_1
xnow2 z0 h2 vss vss vdd vdd nowb2 sky130_fd_sc_hd__nand2_1
xnow3 z0 h3 vss vss vdd vdd nowb3 sky130_fd_sc_hd__nand2_1
xnow4 z0 h4 vss vss vdd vdd nowb4 sky130_fd_sc_hd__nand2_1
xnow5 z0 h5 vss vss vdd vdd nowb5 sky130_fd_sc_hd__nand2_1
xnow6 z0 h6 vss vss vdd vdd nowb6 sky130_fd_sc_hd__nand2_1
xnow7 z0 h7 vss vss vdd vdd nowb7 sky130_fd_sc_hd__nand2_1

* START
xseen tb0 div vss vss vdd vdd seen seenb sky130_fd_sc_hd__dfxbp_1   ; both outputs used
xfirstb div seenb vss vss vdd vdd firstb sky130_fd_sc_hd__nand2_4   ; eight fire flops and two inverters
xfirst firstb vss vss vdd vdd first sky130_fd_sc_hd__inv_4   ; eight fire flops
* The counter and hold muxes take their own copy, because first to the fire flops is the
* setup path from div at the slow corner.
xfirstm firstb vss vss vdd vdd firstm sky130_fd_sc_hd__inv_2   ; twelve mux selects and one gate

* PERIOD COUNT
* One token is loaded at position floor(D/8) and moves down one place per tap-0 period.
xload4 firstm w5 vss vss vdd vdd sd4 sky130_fd_sc_hd__and2_1   ; minimum cells, every count path has a whole period
xcnt4 tbd sd4 vss vss vdd vdd s4 sky130_fd_sc_hd__dfxtp_1
xload3 s4 z3 firstm vss vss vdd vdd sd3 sky130_fd_sc_hd__mux2_1
xcnt3 tbd sd3 vss vss vdd vdd s3 sky130_fd_sc_hd__dfxtp_1
xload2 s3 z2 firstm vss vss vdd vdd sd2 sky130_fd_sc_hd__mux2_1
xcnt2 tbd sd2 vss vss vdd vdd s2 sky130_fd_sc_hd__dfxtp_1
xload1 s2 z1 firstm vss vss vdd vdd sd1 sky130_fd_sc_hd__mux2_1
xcnt1 tbd sd1 vss vss vdd vdd s1 sky130_fd_sc_hd__dfxtp_1

* PHASE HOLD
xholdmux0 ph0 h0 firstm vss vss vdd vdd phd0 sky130_fd_sc_hd__mux2_1   ; minimum cells, whole-period paths
xhold0 tbd phd0 vss vss vdd vdd ph0 sky130_fd_sc_hd__dfxtp_1
xholdmux1 ph1 h1 firstm vss vss vdd vdd phd1 sky130_fd_sc_hd__mux2_1
xhold1 tbd phd1 vss vss vdd vdd ph1 sky130_fd_sc_hd__dfxtp_1
xholdmux2 ph2 h2 firstm vss vss vdd vdd phd2 sky130_fd_sc_hd__mux2_1
xhold2 tbd phd2 vss vss vdd vdd ph2 sky130_fd_sc_hd__dfxtp_1
xholdmux3 ph3 h3 firstm vss vss vdd vdd phd3 sky130_fd_sc_hd__mux2_1
xhold3 tbd phd3 vss vss vdd vdd ph3 sky130_fd_sc_hd__dfxtp_1
xholdmux4 ph4 h4 firstm vss vss vdd vdd phd4 sky130_fd_sc_hd__mux2_1
xhold4 tbd phd4 vss vss vdd vdd ph4 sky130_fd_sc_hd__dfxtp_1
xholdmux5 ph5 h5 firstm vss vss vdd vdd phd5 sky130_fd_sc_hd__mux2_1
xhold5 tbd phd5 vss vss vdd vdd ph5 sky130_fd_sc_hd__dfxtp_1
xholdmux6 ph6 h6 firstm vss vss vdd vdd phd6 sky130_fd_sc_hd__mux2_1
xhold6 tbd phd6 vss vss vdd vdd ph6 sky130_fd_sc_hd__dfxtp_1
xholdmux7 ph7 h7 firstm vss vss vdd vdd phd7 sky130_fd_sc_hd__mux2_1
xhold7 tbd phd7 vss vss vdd vdd ph7 sky130_fd_sc_hd__dfxtp_1
xlate0 s1 ph0 vss vss vdd vdd lateb0 sky130_fd_sc_hd__nand2_1   ; one fire flop each
xlate1 s1 ph1 vss vss vdd vdd lateb1 sky130_fd_sc_hd__nand2_1
xlate2 s1 ph2 vss vss vdd vdd lateb2 sky130_fd_sc_hd__nand2_1
xlate3 s1 ph3 vss vss vdd vdd lateb3 sky130_fd_sc_hd__nand2_1
xlate4 s1 ph4 vss vss vdd vdd lateb4 sky130_fd_sc_hd__nand2_1
xlate5 s1 ph5 vss vss vdd vdd lateb5 sky130_fd_sc_hd__nand2_1
xlate6 s1 ph6 vss vss vdd vdd lateb6 sky130_fd_sc_hd__nand2_1
xlate7 s1 ph7 vss vss vdd vdd lateb7 sky130_fd_sc_hd__nand2_1

* FIRE FLOPS
* q_k = first ? now_k : late_k, high for the one tap-0 period in which tap k passes an edge.
* TSPC, because tb0 to the clock gate of tap 0 is a half-period path. The output is high
* for one period at most, so it never takes the precharge glitch.
xfire0p1 fpu0 first vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; two-high pull-up with the clock device
xfire0p2 fpu0 nowb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire0p3 fpm0 firstb fpu0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire0p4 fpm0 lateb0 fpu0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire0p5 fx0 tb0 fpm0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire0n1 fx0 first fs0 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; two-high pull-downs
xfire0n2 fs0 nowb0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire0n3 fx0 firstb ft0 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire0n4 ft0 lateb0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire0p6 fy0 tb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; precharge
xfire0n5 fy0 fx0 fu0 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire0n6 fu0 tb0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire0p7 q0 fy0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; drives one clock-gate input
xfire0n7 q0 tb0 fv0 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire0n8 fv0 fy0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire1p1 fpu1 first vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire1p2 fpu1 nowb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire1p3 fpm1 firstb fpu1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire1p4 fpm1 lateb1 fpu1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire1p5 fx1 tb0 fpm1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire1n1 fx1 first fs1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire1n2 fs1 nowb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire1n3 fx1 firstb ft1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire1n4 ft1 lateb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire1p6 fy1 tb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire1n5 fy1 fx1 fu1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire1n6 fu1 tb0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire1p7 q1 fy1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfire1n7 q1 tb0 fv1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire1n8 fv1 fy1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire2p1 fpu2 first vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire2p2 fpu2 nowb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire2p3 fpm2 firstb fpu2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire2p4 fpm2 lateb2 fpu2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire2p5 fx2 tb0 fpm2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire2n1 fx2 first fs2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire2n2 fs2 nowb2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire2n3 fx2 firstb ft2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire2n4 ft2 lateb2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire2p6 fy2 tb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire2n5 fy2 fx2 fu2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire2n6 fu2 tb0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire2p7 q2 fy2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfire2n7 q2 tb0 fv2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire2n8 fv2 fy2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire3p1 fpu3 first vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire3p2 fpu3 nowb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire3p3 fpm3 firstb fpu3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire3p4 fpm3 lateb3 fpu3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire3p5 fx3 tb0 fpm3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire3n1 fx3 first fs3 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire3n2 fs3 nowb3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire3n3 fx3 firstb ft3 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire3n4 ft3 lateb3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire3p6 fy3 tb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire3n5 fy3 fx3 fu3 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire3n6 fu3 tb0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire3p7 q3 fy3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfire3n7 q3 tb0 fv3 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire3n8 fv3 fy3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire4p1 fpu4 first vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire4p2 fpu4 nowb4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire4p3 fpm4 firstb fpu4 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire4p4 fpm4 lateb4 fpu4 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire4p5 fx4 tb0 fpm4 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire4n1 fx4 first fs4 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire4n2 fs4 nowb4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire4n3 fx4 firstb ft4 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire4n4 ft4 lateb4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire4p6 fy4 tb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire4n5 fy4 fx4 fu4 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire4n6 fu4 tb0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire4p7 q4 fy4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfire4n7 q4 tb0 fv4 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire4n8 fv4 fy4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire5p1 fpu5 first vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire5p2 fpu5 nowb5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire5p3 fpm5 firstb fpu5 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire5p4 fpm5 lateb5 fpu5 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire5p5 fx5 tb0 fpm5 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire5n1 fx5 first fs5 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire5n2 fs5 nowb5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire5n3 fx5 firstb ft5 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire5n4 ft5 lateb5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire5p6 fy5 tb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire5n5 fy5 fx5 fu5 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire5n6 fu5 tb0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire5p7 q5 fy5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfire5n7 q5 tb0 fv5 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire5n8 fv5 fy5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire6p1 fpu6 first vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire6p2 fpu6 nowb6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire6p3 fpm6 firstb fpu6 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire6p4 fpm6 lateb6 fpu6 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire6p5 fx6 tb0 fpm6 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire6n1 fx6 first fs6 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire6n2 fs6 nowb6 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire6n3 fx6 firstb ft6 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire6n4 ft6 lateb6 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire6p6 fy6 tb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire6n5 fy6 fx6 fu6 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire6n6 fu6 tb0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire6p7 q6 fy6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfire6n7 q6 tb0 fv6 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire6n8 fv6 fy6 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire7p1 fpu7 first vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire7p2 fpu7 nowb7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire7p3 fpm7 firstb fpu7 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire7p4 fpm7 lateb7 fpu7 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire7p5 fx7 tb0 fpm7 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfire7n1 fx7 first fs7 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire7n2 fs7 nowb7 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire7n3 fx7 firstb ft7 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire7n4 ft7 lateb7 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire7p6 fy7 tb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire7n5 fy7 fx7 fu7 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire7n6 fu7 tb0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire7p7 q7 fy7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfire7n7 q7 tb0 fv7 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfire7n8 fv7 fy7 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* SECOND-HALF FLOPS
* Taps 4 to 7 rise at or after the next tb0 edge, so their enables are taken again on tb4,
* half a period later, and held over it. TSPC for the same half-period reason. The inverted
* output takes the precharge glitch as tb4 rises, while taps 4 to 7 are low and their gates
* transparent, so the glitch never reaches fb.
xhalf4p1 hpu4 q4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; inverting first stage
xhalf4p2 hx4 tb4 hpu4 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhalf4n1 hx4 q4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhalf4p3 hy4 tb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; precharge
xhalf4n2 hy4 hx4 hu4 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhalf4n3 hu4 tb4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhalf4p4 hq4 hy4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhalf4n4 hq4 tb4 hv4 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhalf4n5 hv4 hy4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhalf4p5 g4 hq4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; restores polarity, one clock-gate input
xhalf4n6 g4 hq4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhalf5p1 hpu5 q5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhalf5p2 hx5 tb4 hpu5 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhalf5n1 hx5 q5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhalf5p3 hy5 tb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhalf5n2 hy5 hx5 hu5 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhalf5n3 hu5 tb4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhalf5p4 hq5 hy5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhalf5n4 hq5 tb4 hv5 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhalf5n5 hv5 hy5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhalf5p5 g5 hq5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhalf5n6 g5 hq5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhalf6p1 hpu6 q6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhalf6p2 hx6 tb4 hpu6 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhalf6n1 hx6 q6 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhalf6p3 hy6 tb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhalf6n2 hy6 hx6 hu6 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhalf6n3 hu6 tb4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhalf6p4 hq6 hy6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhalf6n4 hq6 tb4 hv6 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhalf6n5 hv6 hy6 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhalf6p5 g6 hq6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhalf6n6 g6 hq6 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhalf7p1 hpu7 q7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhalf7p2 hx7 tb4 hpu7 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhalf7n1 hx7 q7 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhalf7p3 hy7 tb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhalf7n2 hy7 hx7 hu7 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhalf7n3 hu7 tb4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhalf7p4 hq7 hy7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhalf7n4 hq7 tb4 hv7 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhalf7n5 hv7 hy7 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhalf7p5 g7 hq7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhalf7n6 g7 hq7 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* EDGE GATES
* Every tap goes through the same gate and the same tree depth to fb.
xgate0 t0 q0 vss vss vdd vdd e0 sky130_fd_sc_hd__dlclkp_1   ; the same gate on every tap
xgate1 t1 q1 vss vss vdd vdd e1 sky130_fd_sc_hd__dlclkp_1
xgate2 t2 q2 vss vss vdd vdd e2 sky130_fd_sc_hd__dlclkp_1
xgate3 t3 q3 vss vss vdd vdd e3 sky130_fd_sc_hd__dlclkp_1
xgate4 t4 g4 vss vss vdd vdd e4 sky130_fd_sc_hd__dlclkp_1
xgate5 t5 g5 vss vss vdd vdd e5 sky130_fd_sc_hd__dlclkp_1
xgate6 t6 g6 vss vss vdd vdd e6 sky130_fd_sc_hd__dlclkp_1
xgate7 t7 g7 vss vss vdd vdd e7 sky130_fd_sc_hd__dlclkp_1

* OR TREE
* Series stacks are split into two halves of opposite order, so both inputs see the same delay.
xor01n1 u0 e0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xor01n2 u0 e1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xor01p1 or01s1 e0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18   ; half stacks of a 2.6 um pull-up
xor01p2 u0 e1 or01s1 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xor01p3 or01s2 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xor01p4 u0 e0 or01s2 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xor23n1 u1 e2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xor23n2 u1 e3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xor23p1 or23s1 e2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xor23p2 u1 e3 or23s1 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xor23p3 or23s2 e3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xor23p4 u1 e2 or23s2 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xor45n1 u2 e4 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xor45n2 u2 e5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xor45p1 or45s1 e4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xor45p2 u2 e5 or45s1 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xor45p3 or45s2 e5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xor45p4 u2 e4 or45s2 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xor67n1 u3 e6 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xor67n2 u3 e7 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xor67p1 or67s1 e6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xor67p2 u3 e7 or67s1 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xor67p3 or67s2 e7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xor67p4 u3 e6 or67s2 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xor0123p1 v0 u0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xor0123p2 v0 u1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xor0123n1 or0123s1 u0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88   ; half stacks of a 1.3 um pull-down
xor0123n2 v0 u1 or0123s1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xor0123n3 or0123s2 u1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xor0123n4 v0 u0 or0123s2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xor4567p1 v1 u2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xor4567p2 v1 u3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xor4567n1 or4567s1 u2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xor4567n2 v1 u3 or4567s1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xor4567n3 or4567s2 u3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xor4567n4 v1 u2 or4567s2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xoralln1 fbb v0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xoralln2 fbb v1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xorallp1 oralls1 v0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   ; feeds the output inverter
xorallp2 fbb v1 oralls1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xorallp3 oralls2 v1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xorallp4 fbb v0 oralls2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xfbn fb fbb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; drives the PFD input and its wire
xfbp fb fbb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRES
ct0 t0 vss 4f      ; 40 um at 0.1 fF/um
ct1 t1 vss 4f      ; 40 um at 0.1 fF/um
ct2 t2 vss 4f      ; 40 um at 0.1 fF/um
ct3 t3 vss 4f      ; 40 um at 0.1 fF/um
ct4 t4 vss 4f      ; 40 um at 0.1 fF/um
ct5 t5 vss 4f      ; 40 um at 0.1 fF/um
ct6 t6 vss 4f      ; 40 um at 0.1 fF/um
ct7 t7 vss 4f      ; 40 um at 0.1 fF/um
ctb0 tb0 vss 6f     ; 60 um at 0.1 fF/um
ctbd tbd vss 6f     ; 60 um at 0.1 fF/um
ctb4 tb4 vss 3f     ; 30 um at 0.1 fF/um
cdiv div vss 5f     ; 50 um at 0.1 fF/um
cfirst first vss 3f ; 30 um at 0.1 fF/um
cfirstm firstm vss 5f ; 50 um at 0.1 fF/um
cfirstb firstb vss 3f ; 30 um at 0.1 fF/um
cq0 q0 vss 1f      ; 10 um at 0.1 fF/um
cq1 q1 vss 1f      ; 10 um at 0.1 fF/um
cq2 q2 vss 1f      ; 10 um at 0.1 fF/um
cq3 q3 vss 1f      ; 10 um at 0.1 fF/um
cq4 q4 vss 1f      ; 10 um at 0.1 fF/um
cq5 q5 vss 1f      ; 10 um at 0.1 fF/um
cq6 q6 vss 1f      ; 10 um at 0.1 fF/um
cq7 q7 vss 1f      ; 10 um at 0.1 fF/um
ce0 e0 vss 2f      ; 20 um at 0.1 fF/um
ce1 e1 vss 2f      ; 20 um at 0.1 fF/um
ce2 e2 vss 2f      ; 20 um at 0.1 fF/um
ce3 e3 vss 2f      ; 20 um at 0.1 fF/um
ce4 e4 vss 2f      ; 20 um at 0.1 fF/um
ce5 e5 vss 2f      ; 20 um at 0.1 fF/um
ce6 e6 vss 2f      ; 20 um at 0.1 fF/um
ce7 e7 vss 2f      ; 20 um at 0.1 fF/um
cu0 u0 vss 1f      ; 10 um at 0.1 fF/um
cu1 u1 vss 1f      ; 10 um at 0.1 fF/um
cu2 u2 vss 1f      ; 10 um at 0.1 fF/um
cu3 u3 vss 1f      ; 10 um at 0.1 fF/um
cv0 v0 vss 2f      ; 20 um at 0.1 fF/um
cv1 v1 vss 2f      ; 20 um at 0.1 fF/um
cfbb fbb vss 1f    ; 10 um at 0.1 fF/um
.ends
