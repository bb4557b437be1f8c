.subckt pfd vdd vss ref fb up upb dn dnb late

* PHASE DETECTOR FLOPS
Xffup ref vdd rstb vss vss vdd vdd qup sky130_fd_sc_hd__dfrtp_1 $ smallest flop, light load on ref
Xffdn fb vdd rstb vss vss vdd vdd qdn sky130_fd_sc_hd__dfrtp_1 $ same as Xffup

* RESET AND DELAY
Xrst qup qdn vss vss vdd vdd rst0 sky130_fd_sc_hd__nand2_1 $ equal load on qup and qdn
Xdly1 rst0 vss vss vdd vdd rst1 sky130_fd_sc_hd__buf_1 $ two stages give 350 ps of reset at tt
Xdly2 rst1 vss vss vdd vdd rstb sky130_fd_sc_hd__buf_1 $ drives both reset pins

* UP SPLITTER
Xupi qup vss vss vdd vdd upm sky130_fd_sc_hd__inv_1 $ true side
XMupn qup vdd upp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pass gate sized to match the inverter delay
XMupp qup vss upp vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ pass gate sized to match the inverter delay
Xupo upm vss vss vdd vdd up sky130_fd_sc_hd__inv_2 $ drives the pump gate and route
Xupbo upp vss vss vdd vdd upb sky130_fd_sc_hd__inv_2 $ same as Xupo

* DOWN SPLITTER
Xdni qdn vss vss vdd vdd dnm sky130_fd_sc_hd__inv_1 $ true side
XMdnn qdn vdd dnp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pass gate sized to match the inverter delay
XMdnp qdn vss dnp vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ pass gate sized to match the inverter delay
Xdno dnm vss vss vdd vdd dn sky130_fd_sc_hd__inv_2 $ drives the pump gate and route
Xdnbo dnp vss vss vdd vdd dnb sky130_fd_sc_hd__inv_2 $ same as Xdno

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
