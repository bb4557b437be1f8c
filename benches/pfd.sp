pfd reset delay, linearity and early/late sampler

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xbias vdd 0 ib_cp ib_pfd ib_lf ib_reg vb_buf bias
Cw_ib_pfd ib_pfd 0 36f $ 300 um of met2 at 0.12 fF/um

* REFERENCE, 50 MHz
Vref refsrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Rref refsrc refin 50
Xrefbuf vdd 0 refin ref refbuf
Cw_ref ref 0 6f $ 50 um to the PFD

* FEEDBACK, offsets 0 -100 -10 0 +10 +100 ps against the reference
Vfb fbsrc 0 pwl(0 0 5.000n 0 5.100n {vdd} 15.000n {vdd} 15.100n 0 24.900n 0 25.000n {vdd}
+ 34.900n {vdd} 35.000n 0 44.990n 0 45.090n {vdd} 54.990n {vdd} 55.090n 0 65.000n 0 65.100n {vdd}
+ 75.000n {vdd} 75.100n 0 85.010n 0 85.110n {vdd} 95.010n {vdd} 95.110n 0 105.100n 0 105.200n {vdd}
+ 115.100n {vdd} 115.200n 0)
Rfb fbsrc fbin 50
* The feedback takes a copy of the reference path, so the source offsets reach the PFD pins unchanged.
Xfbbuf vdd 0 fbin fb refbuf
Cw_fb fb 0 6f $ matched to the reference route

* DEVICE UNDER TEST
Xpfd vdd 0 ib_pfd ref fb up upb dn dnb late pfd

* PUMP STEERING GATES AND ROUTES
* Each output drives the A1 input of one a21o_2 in the pump, which passes it with A2 high and B1 low.
Cw_up up 0 4f $ 30 um to the pump
Cw_upb upb 0 4f
Cw_dn dn 0 4f
Cw_dnb dnb 0 4f
XGup up vdd 0 0 0 vdd vdd gup sky130_fd_sc_hd__a21o_2
XGupb upb vdd 0 0 0 vdd vdd gupb sky130_fd_sc_hd__a21o_2
XGdn dn vdd 0 0 0 vdd vdd gdn sky130_fd_sc_hd__a21o_2
XGdnb dnb vdd 0 0 0 vdd vdd gdnb sky130_fd_sc_hd__a21o_2
Cgup gup 0 20f $ steering switch gate
Cgupb gupb 0 20f
Cgdn gdn 0 20f
Cgdnb gdnb 0 20f

* SAMPLER LOAD
Cw_late late 0 20f $ 150 um to the logic bridge buffer
Xlatebuf late 0 0 vdd vdd latebuf sky130_fd_sc_hd__buf_2

.option method=trap
.tran 1p 125n 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata pfd_edges.txt v(vdd) v(refin) v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(late)
.endc
.end
