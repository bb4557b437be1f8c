.subckt div23 vdd vss ckin p modin ckout modout

* NEXT STATE
xnexta modout p ckout vss vss vdd vdd nexta sky130_fd_sc_hd__a21oi_1   ; next a = not(a or (m and p)), light load
xnextm ckout modin vss vss vdd vdd nextm sky130_fd_sc_hd__and2_1       ; next m = a and modin, light load

* STATE
* Cell 1 is clocked in every cycle, so it needs no power-up hold, and its m output is the
* divider output: plain flip-flops keep that edge early (a set flip-flop made it 200 ps later at ss).
xa ckin nexta vss vss vdd vdd ckout sky130_fd_sc_hd__dfxtp_2   ; drives the next cell clock and its own gates
xm ckin nextm vss vss vdd vdd modout sky130_fd_sc_hd__dfxtp_2  ; mod out carries the divider output edge

* WIRES
cnexta nexta vss 0.5f   ; 5 um at 0.1 fF/um
cnextm nextm vss 0.5f   ; 5 um at 0.1 fF/um
.ends
