.subckt bias vdd vss ib_cp ib_pfd ib_lf ib_reg vb_buf

* BETA MULTIPLIER CORE
XMP1 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long for mirror accuracy
XMP2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XMP1
XMN1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit device, 10 uA at tt
XMN2 pbias nbias rsrc vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ four units, K = 4
XR1 rsrc vss vss sky130_fd_pr__res_high_po_0p69 l=14.5 $ sets 10 uA at tt

* START-UP
XMS1 pbias kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulls pbias down while the core is off
XMS2 kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, about 1 uA; longer devices hit a model bin with negative Pclm at ss
XMS3 kick nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror of the core overrides XMS2

* GATE FILTER
XR2 nbias nfilt vss sky130_fd_pr__res_high_po_0p35 l=50 $ about 50 kOhm, pole near 1.5 MHz with XMC1
XMC1 vss nfilt vss vss sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 2 pF of gate

* OUTPUT SINKS
XMO1 ib_cp nfilt vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1:1 with XMN1
XMO2 ib_pfd nfilt vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1:1 with XMN1
XMO3 ib_lf nfilt vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1:1 with XMN1
XMO4 ib_reg nfilt vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1:1 with XMN1
XMO5 vb_buf nfilt vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1:1 with XMN1

* PHASE BUFFER TAILS
* The gate line is a voltage, because eight tails share it. It is decoupled to vdd, so the
* tails keep their current when the supply moves.
XMB1 vb_buf vb_buf vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ a fifteenth of a tail
XMB2 vdd vb_buf vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.8 pF of gate

.ends bias
