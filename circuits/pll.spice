.subckt pll vdd vss ref_clk clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 fup fdn
+ hold n0 n1 n2 n3 n4 d0 d1 d2 d3 d4 d5 fb_clk late

* BIAS
xbias vdd vss ib_cp ib_pfd ib_lf ib_reg vb_buf bias
cw_ib_cp ib_cp vss 36f        $ 300 um of met2 at 0.12 fF/um
cw_ib_pfd ib_pfd vss 36f      $ 300 um
cw_ib_lf ib_lf vss 24f        $ 200 um
cw_ib_reg ib_reg vss 36f      $ 300 um
cw_vb_buf vb_buf vss 24f      $ 200 um along the restorers

* REFERENCE AND PFD
xrefbuf vdd vss ref_clk refb refbuf
cw_refb refb vss 6f           $ 50 um
xpfd vdd vss ib_pfd refb fb up upb dn dnb late pfd
cw_up up vss 4f               $ 30 um to the pump
cw_upb upb vss 4f
cw_dn dn vss 4f
cw_dnb dnb vss 4f

* PUMP AND FILTER
xcp vdd vss ib_cp up upb dn dnb fup fdn t0 t1 t2 t3 t4 t5 vctrl cp
cw_vctrl vctrl vss 12f        $ 100 um, pump to filter
xlf vdd vss ib_lf vctrl vc3 hold lf
cw_vc3 vc3 vss 12f            $ 100 um, filter to regulator

* REGULATOR AND RING
xreg vdd vss ib_reg vc3 vreg reg
cw_vreg vreg vss 30f          $ 150 um of wide met3
xring vreg vss p0 p1 p2 p3 p4 p5 p6 p7 b0 b1 b2 b3 ring
cw_p0 p0 vss 6f               $ 50 um each, ring to restorer, drawn alike
cw_p1 p1 vss 6f
cw_p2 p2 vss 6f
cw_p3 p3 vss 6f
cw_p4 p4 vss 6f
cw_p5 p5 vss 6f
cw_p6 p6 vss 6f
cw_p7 p7 vss 6f

* PHASE BUFFERS
* Phases k and k+4 come from identical restorers with swapped inputs.
xpb0 vdd vss p0 p4 vb_buf clk0 tap0 phase_buf
xpb1 vdd vss p1 p5 vb_buf clk1 tap1 phase_buf
xpb2 vdd vss p2 p6 vb_buf clk2 tap2 phase_buf
xpb3 vdd vss p3 p7 vb_buf clk3 tap3 phase_buf
xpb4 vdd vss p4 p0 vb_buf clk4 tap4 phase_buf
xpb5 vdd vss p5 p1 vb_buf clk5 tap5 phase_buf
xpb6 vdd vss p6 p2 vb_buf clk6 tap6 phase_buf
xpb7 vdd vss p7 p3 vb_buf clk7 tap7 phase_buf
cw_tap0 tap0 vss 18f          $ 150 um each to the retimer, matched lengths
cw_tap1 tap1 vss 18f
cw_tap2 tap2 vss 18f
cw_tap3 tap3 vss 18f
cw_tap4 tap4 vss 18f
cw_tap5 tap5 vss 18f
cw_tap6 tap6 vss 18f
cw_tap7 tap7 vss 18f

* DIVIDER AND RETIMER
* Taps 1 to 7 carry a copy of the divider's clock inverter, so every phase sees the load of tap 0.
xdiv vdd vss tap0 n0 n1 n2 n3 n4 div divider
xdummy1 tap1 vss vss vdd vdd dummy1 sky130_fd_sc_hd__clkinv_4
xdummy2 tap2 vss vss vdd vdd dummy2 sky130_fd_sc_hd__clkinv_4
xdummy3 tap3 vss vss vdd vdd dummy3 sky130_fd_sc_hd__clkinv_4
xdummy4 tap4 vss vss vdd vdd dummy4 sky130_fd_sc_hd__clkinv_4
xdummy5 tap5 vss vss vdd vdd dummy5 sky130_fd_sc_hd__clkinv_4
xdummy6 tap6 vss vss vdd vdd dummy6 sky130_fd_sc_hd__clkinv_4
xdummy7 tap7 vss vss vdd vdd dummy7 sky130_fd_sc_hd__clkinv_4
cw_div div vss 7f             $ 60 um to retimer and fb_clk buffer
xret vdd vss tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 div d0 d1 d2 d3 d4 d5 fb retimer
cw_fb fb vss 18f              $ 150 um, retimer to PFD
xfbclk div vss vss vdd vdd fb_clk sky130_fd_sc_hd__buf_2
.ends pll
