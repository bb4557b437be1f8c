pump currents across the control window, trim codes and force modes

.param tc=32 clock=0 skew=0

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xbias vdd 0 ib_cp ib_pfd ib_lf ib_reg vb_buf bias
Cw_ib_cp ib_cp 0 36f $ 300 um of met2 at 0.12 fF/um
Cw_ib_pfd ib_pfd 0 36f
* The other bias outputs keep their mirrors in saturation through a consumer-like diode.
XMlf ib_lf ib_lf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMreg ib_reg ib_reg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REFERENCE AND FEEDBACK
* For the currents a common edge at 2 ns clears the PFD, the reference edge at 10 ns holds up on,
* and two feedback edges at 50 and 60 ns clear it and hold down on.
* For the dead-zone runs (clock=1) both run at 50 MHz with the feedback skewed.
Vref refsrc refclk pwl(0 0 2n 0 2.1n {vdd*(1-clock)} 6n {vdd*(1-clock)} 6.1n 0 10n 0 10.1n {vdd*(1-clock)}
+ 14n {vdd*(1-clock)} 14.1n 0)
Vrefclk refclk 0 pulse(0 {vdd*clock} 2n 100p 100p 9.9n 20n)
Rref refsrc refin 50
Xrefbuf vdd 0 refin ref refbuf
Vfb fbsrc fbclk pwl(0 0 2n 0 2.1n {vdd*(1-clock)} 6n {vdd*(1-clock)} 6.1n 0 50n 0 50.1n {vdd*(1-clock)}
+ 54n {vdd*(1-clock)} 54.1n 0 60n 0 60.1n {vdd*(1-clock)} 64n {vdd*(1-clock)} 64.1n 0)
Vfbclk fbclk 0 pulse(0 {vdd*clock} {2n+skew} 100p 100p 9.9n 20n)
Rfb fbsrc fbin 50
Xfbbuf vdd 0 fbin fb refbuf
Cw_ref ref 0 6f $ 50 um to the PFD
Cw_fb fb 0 6f

* PFD
Xpfd vdd 0 ib_pfd ref fb up upb dn dnb late pfd
Cw_up up 0 4f $ 30 um to the pump
Cw_upb upb 0 4f
Cw_dn dn 0 4f
Cw_dnb dnb 0 4f
Xlatebuf late 0 0 vdd vdd latebuf sky130_fd_sc_hd__buf_2

* TRIM CODE AND FORCE MODES
Vt0 t0s 0 {vdd*(floor(tc/1)-2*floor(tc/2))}
Vt1 t1s 0 {vdd*(floor(tc/2)-2*floor(tc/4))}
Vt2 t2s 0 {vdd*(floor(tc/4)-2*floor(tc/8))}
Vt3 t3s 0 {vdd*(floor(tc/8)-2*floor(tc/16))}
Vt4 t4s 0 {vdd*(floor(tc/16)-2*floor(tc/32))}
Vt5 t5s 0 {vdd*(floor(tc/32)-2*floor(tc/64))}
* The switched pump's force pins stay low.
Vfup fups 0 0
Vfdn fdns 0 0
Rt0 t0s t0 1k
Rt1 t1s t1 1k
Rt2 t2s t2 1k
Rt3 t3s t3 1k
Rt4 t4s t4 1k
Rt5 t5s t5 1k
Rfup fups fup 1k
Rfdn fdns fdn 1k

* PUMP
Xcp vdd 0 ib_cp up upb dn dnb fup fdn t0 t1 t2 t3 t4 t5 out cp
* The output is held by an ideal source, which serves as the ammeter.
Vout out 0 0.85

* FORCE MODES WITH THE HOLD CLOSED
* A second pump on its own bias drives the filter through a zero-volt ammeter. Its PFD inputs
* rest at no pulse, which the force modes override.
Xbiash vdd 0 ibh_cp ibh_pfd ibh_lf ibh_reg vbh_buf bias
Cw_ibh_cp ibh_cp 0 36f $ 300 um of met2 at 0.12 fF/um
Cw_ibh_lf ibh_lf 0 24f $ 200 um
Cw_ibh_reg ibh_reg 0 36f $ 300 um
XMhpfd ibh_pfd ibh_pfd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vhlow hlow 0 0
Vhhigh hhigh 0 {vdd}
Rhup hlow hup_n 1k
Rhdn hlow hdn_n 1k
Rhupb hhigh hupb_n 1k
Rhdnb hhigh hdnb_n 1k
Rhold hhigh hold 1k
Vhfup hfups 0 0
Vhfdn hfdns 0 0
Rhfup hfups hfup 1k
Rhfdn hfdns hfdn 1k
* Both pumps take the same trim code.
Xcph vdd 0 ibh_cp hup_n hupb_n hdn_n hdnb_n hfup hfdn t0 t1 t2 t3 t4 t5 hout cp
Vicp hout vctrl 0
Cw_vctrl vctrl 0 12f $ 100 um, pump to filter
Xlf vdd 0 ibh_lf vctrl vc3 hold lf
Cw_vc3 vc3 0 12f $ 100 um, filter to regulator
* The regulator's input is a gate, which draws nothing at these DC points.
XMhreg ibh_reg ibh_reg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.option method=trap

.control
set num_threads=1

* SWITCHED CURRENTS
foreach code 1 32 63
  alterparam tc=$code
  reset
  foreach vo 0.5 0.675 0.85 1.025 1.2
    alter vout dc=$vo
    tran 0.1n 100n 0 0.2n
    meas tran iup avg i(vout) from=30n to=48n
    meas tran idn avg i(vout) from=80n to=98n
    echo "point code $code vout $vo iup $&iup idn $&idn"
  end
end

* FORCE MODES, HOLD CLOSED
* The force modes are static, so they are read from operating points. Sources are altered
* between them, which needs no reset.
op
let supply = v(vdd)
set high = "$&supply"
foreach code 4 5 12 31
  alterparam tc=$code
  reset
  alter vhfup dc=$high
  op
  let icp = i(vicp)
  let vc = v(vctrl)
  let c1 = v(xlf.c1)
  let vmid = v(xlf.vref)
  echo "hold code $code mode up icp $&icp vctrl $&vc c1 $&c1 vref $&vmid"
  alter vhfup dc=0
  alter vhfdn dc=$high
  op
  let icp = i(vicp)
  let vc = v(vctrl)
  let c1 = v(xlf.c1)
  let vmid = v(xlf.vref)
  echo "hold code $code mode down icp $&icp vctrl $&vc c1 $&c1 vref $&vmid"
  alter vhfdn dc=0
end
alterparam tc=32

* DEAD ZONE, FEEDBACK 20 PS LATE THEN EARLY
alterparam clock=1
foreach skew 20e-12 -20e-12
  alterparam skew=$skew
  reset
  alter vout dc=0.85
  tran 20p 82n 0 20p
  meas tran inet avg i(vout) from=21n to=81n
  echo "dead code 32 skew $skew inet $&inet"
end
.endc

.end
