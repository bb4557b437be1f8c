.subckt phase_buf vdd vss inp inn vb lane tap

* RESTORER
* At ss the pair needs about 1 V of source-gate voltage where the ring's phases cross, which left a
* smaller tail in triode, so its current and the pair's gate load followed vdd. The short pair and
* the wide tail at low current density keep the tail in saturation there.
XMT s vb vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=16 ad=34.8 as=39.15 pd=244.64 ps=275.22 $ 15 times the bias block's diode, about 150 uA
XM1 d1 inp s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ PMOS pair because the ring's common mode is 0.3 to 0.75 V
XM2 out inn s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as XM1
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 out d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM3
* A larger pair or mirror loads out and d1, which spreads the rising edge more than the smaller
* offset gains back.
* The mirror is small so that XM4 lets go quickly, which is why the lanes are high for about 64%
* of the period at ss.

* SHARED INVERTER
XSN a out vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ strong, so the slow edge of out passes quickly
XSP a out vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* LANE BUFFER
XLN lane a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ lane load of 40 fF behind 20 Ohm
XLP lane a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* TAP BUFFER
XTN tap a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ divider or retimer input
XTP tap a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends phase_buf
