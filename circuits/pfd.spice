.subckt pfd vdd vss ib ref fb up upb dn dnb late

* PHASE DETECTOR FLOPS
Xffup ref vdd rstb vss vss vdd vdd qup sky130_fd_sc_hd__dfrtp_1 $ smallest flop, light load on ref
Xffdn fb vdd rstb vss vss vdd vdd qdn sky130_fd_sc_hd__dfrtp_1 $ same as Xffup

* RESET DELAY
* The delay is a ramp charged from the bias block's current, which holds across the corners where
* gate delays do not. The delayed reset ends up and dn at their own gates, so the flops' slow
* reset-to-output time stays out of the overlap.
Xrst qup qdn vss vss vdd vdd rst0 sky130_fd_sc_hd__nand2_1 $ equal load on qup and qdn
XMdiode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same input device as the other consumers of the bias block
XMsrc src ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units, 41 uA at tt
XMsw ramp rst0 src vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide enough to leave 0.58 V across XMsrc at mid-rail (ss)
XMclr ramp rst0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ smallest, clears the ramp while the reset recovers
XMdec vdd ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 130 fF, holds the mirror gate against the switch's kick
XMcap ramp vdd ramp vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.7 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ about 5 fF and inverted over the whole swing, centres the delay in its budget
Xdly ramp vss vss vdd vdd rstb sky130_fd_sc_hd__inv_4 $ sharp edge into both reset pins and both output gates

* UP GATE AND SPLITTER
Xupg qup rstb vss vss vdd vdd upg sky130_fd_sc_hd__nand2_2 $ strong enough that the later side settles before the reset
Xupi upg vss vss vdd vdd upm sky130_fd_sc_hd__inv_1 $ complement side
XMupn upg vdd upp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pass gate sized to match the inverter delay
XMupp upg vss upp vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ pass gate sized to match the inverter delay
Xupo upp vss vss vdd vdd up sky130_fd_sc_hd__inv_2 $ drives the pump gate and route
Xupbo upm vss vss vdd vdd upb sky130_fd_sc_hd__inv_2 $ same as Xupo

* DOWN GATE AND SPLITTER
Xdng qdn rstb vss vss vdd vdd dng sky130_fd_sc_hd__nand2_2 $ same as Xupg
Xdni dng vss vss vdd vdd dnm sky130_fd_sc_hd__inv_1 $ complement side
XMdnn dng vdd dnp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pass gate sized to match the inverter delay
XMdnp dng vss dnp vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ pass gate sized to match the inverter delay
Xdno dnp vss vss vdd vdd dn sky130_fd_sc_hd__inv_2 $ drives the pump gate and route
Xdnbo dnm vss vss vdd vdd dnb sky130_fd_sc_hd__inv_2 $ same as Xdno

* EARLY/LATE SAMPLER
Xlated ref vss vss vdd vdd refd sky130_fd_sc_hd__buf_1 $ isolates ref from the sampler
Xlatec fb vss vss vdd vdd fbc sky130_fd_sc_hd__buf_1 $ isolates fb from the sampler
XMlatec vss fbc vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ slows the clock by the setup time, so late flips near zero offset
Xlate fbc refd vss vss vdd vdd late sky130_fd_sc_hd__dfxtp_1 $ smallest flop, drives the logic buffer

* SAMPLER MIRROR
* A copy of the sampler with ref and fb swapped keeps the two inputs equally loaded.
Xmirrord fb vss vss vdd vdd fbd sky130_fd_sc_hd__buf_1 $ same as Xlated
Xmirrorc ref vss vss vdd vdd refc sky130_fd_sc_hd__buf_1 $ same as Xlatec
XMmirrorc vss refc vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ same as XMlatec
Xmirror refc fbd vss vss vdd vdd early sky130_fd_sc_hd__dfxtp_1 $ same as Xlate
.ends pfd
