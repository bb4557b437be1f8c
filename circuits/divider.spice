.subckt divider vdd vss ckin n0 n1 n2 n3 n4 out

* CLOCK
* The chain runs on the falling edge of tap 0, so the output edge lands half a period
* ahead of the retimer's tap 4 capture and the retimer latency stays within budget.
xckinv ckin vss vss vdd vdd ckb sky130_fd_sc_hd__clkinv_4   ; drives both TSPC flops

* 2/3 CHAIN
xcell0 vdd vss ckb p0 m1 a0 m0 div23_tspc
xcell1 vdd vss a0 p1 mi1 a1 m1 div23
xcell2 vdd vss ck2 p2 mi2 en2 a2 m2 div23_hold
xcell3 vdd vss ck3 p3 vdd en3 a3 m3 div23_hold

* RANGE EXTENSION
* A cell outside the range has its clock stopped while its input is low, and its enable holds it
* in the end-of-cycle state (a = 0, m = 1), so it resumes in step when the range widens.
xgate2 a1 en2 vss vss vdd vdd ck2 sky130_fd_sc_hd__and2_1   ; its enable changes only while a1 is low
xgate3 a2 en3 vss vss vdd vdd ck3 sky130_fd_sc_hd__and2_1   ; its enable changes only while a2 is low
xmod1 m2 en2 vss vss vdd vdd mi1 sky130_fd_sc_hd__or2b_1   ; mi1 = m2 or not en2
xmod2 m3 en3 vss vss vdd vdd mi2 sky130_fd_sc_hd__or2b_1   ; mi2 = m3 or not en3
xwide n4 n3 vss vss vdd vdd wide sky130_fd_sc_hd__or2_1   ; static between edges

* M1 SPLIT
* Cell 0 must see m1 within one period of the ring at its ceiling, so m1 carries only cell 0's
* modulus input and cell 1's own gate, and the register clock and the output hang behind a buffer.
xsplit m1 vss vss vdd vdd m1b sky130_fd_sc_hd__buf_2   ; smallest input of the kit buffers, drives both loads

* PROGRAM REGISTER
* Loaded at the rising edge of m1. Every cell reads its p bit and every gate enable
* changes at least two input periods later, so the word taken here sets the next cycle.
xrck m1b vss vss vdd vdd rck sky130_fd_sc_hd__clkbuf_2   ; six flop clocks
xr0 rck n0 vss vss vdd vdd p0 sky130_fd_sc_hd__dfxtp_1   ; minimum flops, two input periods to settle
xr1 rck n1 vss vss vdd vdd p1 sky130_fd_sc_hd__dfxtp_1
xr2 rck n2 vss vss vdd vdd p2 sky130_fd_sc_hd__dfxtp_1
xr3 rck n3 vss vss vdd vdd p3 sky130_fd_sc_hd__dfxtp_1
xr4 rck n4 vss vss vdd vdd en3 sky130_fd_sc_hd__dfxtp_1
xr5 rck wide vss vss vdd vdd en2 sky130_fd_sc_hd__dfxtp_1

* OUTPUT
xout m1b vss vss vdd vdd out sky130_fd_sc_hd__buf_4   ; retimer, logic buffer and their wires

* WIRES
cckb ckb vss 3f      ; 30 um at 0.1 fF/um
ca0 a0 vss 3f        ; 30 um at 0.1 fF/um
ca1 a1 vss 3f        ; 30 um at 0.1 fF/um
ca2 a2 vss 3f        ; 30 um at 0.1 fF/um
cm1 m1 vss 1.5f      ; 15 um, cell 0 and the split buffer sit beside cell 1
cm1b m1b vss 3f      ; 30 um at 0.1 fF/um
cm2 m2 vss 3f        ; 30 um at 0.1 fF/um
cm3 m3 vss 3f        ; 30 um at 0.1 fF/um
cmi1 mi1 vss 3f      ; 30 um at 0.1 fF/um
cmi2 mi2 vss 3f      ; 30 um at 0.1 fF/um
cck2 ck2 vss 2f      ; 20 um at 0.1 fF/um
cck3 ck3 vss 2f      ; 20 um at 0.1 fF/um
crck rck vss 5f      ; 50 um at 0.1 fF/um
cp0 p0 vss 4f        ; 40 um at 0.1 fF/um
cp1 p1 vss 4f        ; 40 um at 0.1 fF/um
cp2 p2 vss 4f        ; 40 um at 0.1 fF/um
cp3 p3 vss 4f        ; 40 um at 0.1 fF/um
cen2 en2 vss 4f      ; 40 um at 0.1 fF/um
cen3 en3 vss 4f      ; 40 um at 0.1 fF/um
cout out vss 5f      ; 50 um at 0.1 fF/um
.ends
