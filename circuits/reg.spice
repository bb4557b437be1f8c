.subckt reg vdd vss ib vref vreg

* BIAS
XMB0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input diode for the bias block's 10 uA
XMB1 nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy
XMB2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail reference
XMT tail nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ about 170 uA, sets the amplifier's gm

* ERROR AMPLIFIER
XM1 da fb tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.3 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ wide lvt pair keeps the tail alive at V_ctrl = 0.5 V, long for flicker noise
XM2 gate vref tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.3 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as XM1
XM3 da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load referred to vdd so that the gate follows supply ripple, long for flicker noise
XM4 gate da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XM3
XCC gate vdd sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ dominant pole, closed-loop bandwidth 53 to 132 MHz over the corners

* PASS DEVICE
XMP vreg gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=0.5 nf=96 ad=69.6 as=71.05 pd=507.8 ps=518.4 $ dropout 0.19 V at 4.3 mA at ss, longer than minimum for 41 dB rejection at 5 MHz

* FEEDBACK DIVIDER
XRT vreg fb vss sky130_fd_pr__res_high_po_0p69 l=5.25 $ one unit above six sets V_reg = 1.17 V_ctrl
XRB0 fb r1 vss sky130_fd_pr__res_high_po_0p69 l=5.25 $ unit of about 2.5 kOhm, low for output noise
XRB1 r1 r2 vss sky130_fd_pr__res_high_po_0p69 l=5.25
XRB2 r2 r3 vss sky130_fd_pr__res_high_po_0p69 l=5.25
XRB3 r3 r4 vss sky130_fd_pr__res_high_po_0p69 l=5.25
XRB4 r4 r5 vss sky130_fd_pr__res_high_po_0p69 l=5.25
XRB5 r5 vss vss sky130_fd_pr__res_high_po_0p69 l=5.25

* DECOUPLING
XMDC vss vreg vss vss sky130_fd_pr__nfet_01v8 w=200 l=2 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 $ about 3.4 pF, holds vreg through each ring edge

.ends reg
