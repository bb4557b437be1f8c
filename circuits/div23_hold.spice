.subckt div23_hold vdd vss ckin p modin en ckout modout

* NEXT STATE
xnexta modout p ckout vss vss vdd vdd nexta sky130_fd_sc_hd__a21oi_1   ; next a = not(a or (m and p)), light load
xnextm ckout modin vss vss vdd vdd nextm sky130_fd_sc_hd__and2_1       ; next m = a and modin, light load

* STATE
* Out of range (en low) the cell is held in its end-of-cycle state, a = 0 and m = 1, so it
* enters the range in step even if it has never been clocked since power-up.
xa ckin nexta en vss vss vdd vdd ckout sky130_fd_sc_hd__dfrtp_2   ; drives the next cell clock and its own gates
xm ckin nextm en vss vss vdd vdd modout sky130_fd_sc_hd__dfstp_2  ; feeds the modulus of the cell before it

* WIRES
cnexta nexta vss 0.5f   ; 5 um at 0.1 fF/um
cnextm nextm vss 0.5f   ; 5 um at 0.1 fF/um
.ends
