.subckt lf vdd vss ib vctrl vc3 hold

* LOOP FILTER
XR1 vctrl c1 vss sky130_fd_pr__res_high_po_0p35 l=7.06 $ 8 kOhm, 25 squares with the heads
XC1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=88 $ 160 pF
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ 0.73 pF, the pump node and routes bring about 70 fF more
XR3 vctrl vc3 vss sky130_fd_pr__res_high_po_0p35 l=7.06 $ copy of R1
XC3 vc3 vss sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8 $ 0.29 pF, the regulator input and route add 30 fF for a pole at 63 MHz

* V_MID LADDER
* Nine of nineteen equal units give 0.4737 vdd (0.853 V at 1.8 V).
XRL1 vdd l1 vss sky130_fd_pr__res_high_po_0p35 l=9.06 $ 10 kOhm unit
XRL2 l1 l2 vss sky130_fd_pr__res_high_po_0p35 l=9.06 $ as XRL1
XRL3 l2 l3 vss sky130_fd_pr__res_high_po_0p35 l=9.06 $ as XRL1
XRL4 l3 l4 vss sky130_fd_pr__res_high_po_0p35 l=9.06 $ as XRL1
XRL5 l4 l5 vss sky130_fd_pr__res_high_po_0p35 l=9.06 $ as XRL1
XRL6 l5 l6 vss sky130_fd_pr__res_high_po_0p35 l=9.06 $ as XRL1
XRL7 l6 l7 vss sky130_fd_pr__res_high_po_0p35 l=9.06 $ as XRL1
XRL8 l7 l8 vss sky130_fd_pr__res_high_po_0p35 l=9.06 $ as XRL1
XRL9 l8 l9 vss sky130_fd_pr__res_high_po_0p35 l=9.06 $ as XRL1
XRL10 l9 vref vss sky130_fd_pr__res_high_po_0p35 l=9.06 $ as XRL1
XRL11 vref l11 vss sky130_fd_pr__res_high_po_0p35 l=9.06 $ as XRL1
XRL12 l11 l12 vss sky130_fd_pr__res_high_po_0p35 l=9.06 $ as XRL1
XRL13 l12 l13 vss sky130_fd_pr__res_high_po_0p35 l=9.06 $ as XRL1
XRL14 l13 l14 vss sky130_fd_pr__res_high_po_0p35 l=9.06 $ as XRL1
XRL15 l14 l15 vss sky130_fd_pr__res_high_po_0p35 l=9.06 $ as XRL1
XRL16 l15 l16 vss sky130_fd_pr__res_high_po_0p35 l=9.06 $ as XRL1
XRL17 l16 l17 vss sky130_fd_pr__res_high_po_0p35 l=9.06 $ as XRL1
XRL18 l17 l18 vss sky130_fd_pr__res_high_po_0p35 l=9.06 $ as XRL1
XRL19 l18 vss vss sky130_fd_pr__res_high_po_0p35 l=9.06 $ as XRL1
XCR vref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF with 47 kOhm filters supply noise above 3 MHz

* BIAS
XMPD ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20 $ 0.5 uA a unit
XMPR nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20 $ 10 uA into the NMOS reference
XMNR nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20 $ 0.5 uA a unit

* V_MID BUFFER
XBT tb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 $ 4 uA tail keeps gm1 low for the Miller capacitor
XB1 ba sense tb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ long for gain, low threshold for the 0.8 V input at ss
XB2 bg vref tb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XB1
XB3 ba ba vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for gain
XB4 bg ba vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XB3
XB5 vmid bg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=50 $ load density, so bg sits at ba
XB6 vmid nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=200 $ 100 uA sink takes a forced up current
XRZ bg bz vss sky130_fd_pr__res_high_po_0p35 l=14.1 $ 15 kOhm puts a left-half-plane zero near the C1 pole of the output
XCC bz vmid sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=10 $ 8 pF, stable with 160 pF on the output

* HOLD SWITCH
XIH hold vss vss vdd vdd holdb sky130_fd_sc_hd__inv_2 $ drive 2 for the 100 um PMOS gate
XHN c1 hold vmid vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10 $ about 40 Ohm with XHP, the sense loop takes out its drop
XHP c1 holdb vmid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10 $ low threshold, a standard PMOS is off at 0.8 V

* FEEDBACK SELECT
* With the hold closed the buffer senses C1 itself, so the switch drop sits inside its loop.
XFN1 sense hold c1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no current, small
XFP1 sense holdb c1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XFN1
XFN2 sense holdb vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XFN1
XFP2 sense hold vmid vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XFN1

* WIRES
CWC1 c1 vss 24f $ 200 um around the C1 array at 0.12 fF/um
CWVM vmid vss 12f $ 100 um buffer to switch
CWSE sense vss 12f $ 100 um back from C1
CWVR vref vss 6f $ 50 um
CWNB nb vss 6f $ 50 um mirror gate line
CWVC vctrl vss 6f $ 50 um across R1, C2 and R3
.ends lf
