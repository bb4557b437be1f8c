bias start-up after a slow supply ramp

* SUPPLY RAMP
Vramp vsrc 0 pwl(0 0 20u {vdd})
Rsrc vsrc vdd 10

* DEVICE UNDER TEST
Xbias vdd 0 ib_cp ib_pfd ib_lf ib_reg vb_buf bias

* ROUTES AND CONSUMER DIODES
Cw_cp ib_cp 0 36f $ 300 um of met2 at 0.12 fF/um
Cw_pfd ib_pfd 0 36f
Cw_lf ib_lf 0 24f $ 200 um
Cw_reg ib_reg 0 36f
Cw_buf vb_buf 0 24f $ 200 um along the restorers
Vm_cp vdd m_cp 0
Vm_pfd vdd m_pfd 0
Vm_lf vdd m_lf 0
Vm_reg vdd m_reg 0
XL_cp ib_cp ib_cp m_cp m_cp sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL_pfd ib_pfd ib_pfd m_pfd m_pfd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL_lf ib_lf ib_lf m_lf m_lf sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL_reg ib_reg ib_reg m_reg m_reg sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ONE RESTORER TAIL
* Its drain sits where the restorer's source node crosses.
Vm_buf m_buf 0 1.4
XT_buf m_buf vb_buf vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=16 ad=34.8 as=39.15 pd=244.64 ps=275.22

.option method=trap
.tran 10n 40u 0 20n

.meas tran i_cp_ua avg par('i(Vm_cp)*1e6') from=38u to=40u
.meas tran i_pfd_ua avg par('i(Vm_pfd)*1e6') from=38u to=40u
.meas tran i_lf_ua avg par('i(Vm_lf)*1e6') from=38u to=40u
.meas tran i_reg_ua avg par('i(Vm_reg)*1e6') from=38u to=40u
.meas tran i_buf_ua avg par('i(Vm_buf)*1e6') from=38u to=40u
* The tail copy draws from the ramp too, so its current is taken out of the block's power.
.meas tran power_mw avg par('(-i(Vramp) - i(Vm_buf))*v(vdd)*1e3') from=38u to=40u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata bias_ramp.txt i(Vm_cp) i(Vm_pfd) i(Vm_lf) i(Vm_reg) i(Vm_buf) v(vdd)
.endc
.end
