pump and filter with the hold closed, forced down then up at half code

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xbias vdd 0 ib_cp ib_pfd ib_lf ib_reg vb_buf bias
Cw_ib_cp ib_cp 0 36f $ 300 um of met2 at 0.12 fF/um
Cw_ib_pfd ib_pfd 0 36f $ 300 um
Cw_ib_lf ib_lf 0 24f $ 200 um
Cw_ib_reg ib_reg 0 36f $ 300 um

* PFD, CLEARED ONCE AND THEN IDLE
Vref refsrc 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0)
Rref refsrc refin 50
Xrefbuf vdd 0 refin ref refbuf
Vfb fbsrc 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0)
Rfb fbsrc fbin 50
Xfbbuf vdd 0 fbin fb refbuf
Cw_ref ref 0 6f $ 50 um to the PFD
Cw_fb fb 0 6f
Xpfd vdd 0 ib_pfd ref fb up upb dn dnb late pfd
Cw_up up 0 4f $ 30 um to the pump
Cw_upb upb 0 4f
Cw_dn dn 0 4f
Cw_dnb dnb 0 4f
Xlatebuf late 0 0 vdd vdd latebuf sky130_fd_sc_hd__buf_2

* HALF CODE, FORCE DOWN THEN UP, HOLD CLOSED
Vt5 t5s 0 {vdd}
Vlow lows 0 0
Rt0 lows t0 1k
Rt1 lows t1 1k
Rt2 lows t2 1k
Rt3 lows t3 1k
Rt4 lows t4 1k
Rt5 t5s t5 1k
Vfdn fdns 0 pwl(0 0 0.2u 0 0.2001u {vdd} 4u {vdd} 4.0001u 0)
Vfup fups 0 pwl(0 0 4.2u 0 4.2001u {vdd} 8u {vdd} 8.0001u 0)
Rfdn fdns fdn 1k
Rfup fups fup 1k
Vhold holds 0 {vdd}
Rhold holds hold 1k

* PUMP AND FILTER
Xcp vdd 0 ib_cp up upb dn dnb fup fdn t0 t1 t2 t3 t4 t5 pout cp
* A zero-volt source between pump and filter serves as the ammeter.
Vicp pout vctrl 0
Cw_vctrl vctrl 0 12f $ 100 um, pump to filter
Xlf vdd 0 ib_lf vctrl vc3 hold lf
Cw_vc3 vc3 0 12f $ 100 um, filter to regulator

* REGULATOR WITH A RING STAND-IN
Xreg vdd 0 ib_reg vc3 vreg reg
Rring vreg 0 330 $ about 3 mA at 1 V, the ring at 800 MHz
Cw_vreg vreg 0 30f $ 150 um of wide met3

.option method=trap
.tran 1n 8u 0 5n

.control
set num_threads=1
run
meas tran icp_down avg i(vicp) from=3u to=4u
meas tran vctrl_down avg v(vctrl) from=3u to=4u
meas tran c1_down avg v(xlf.c1) from=3u to=4u
meas tran vref_down avg v(xlf.vref) from=3u to=4u
meas tran icp_up avg i(vicp) from=7u to=8u
meas tran vctrl_up avg v(vctrl) from=7u to=8u
meas tran c1_up avg v(xlf.c1) from=7u to=8u
meas tran vref_up avg v(xlf.vref) from=7u to=8u
echo "mode down icp $&icp_down vctrl $&vctrl_down c1 $&c1_down vref $&vref_down"
echo "mode up icp $&icp_up vctrl $&vctrl_up c1 $&c1_up vref $&vref_up"
set wr_singlescale
set wr_vecnames
wrdata hold_waves.txt v(vctrl) v(xlf.c1) v(xlf.vmid) v(xlf.vref) i(vicp)
.endc

.end
