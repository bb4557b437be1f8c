* divider and retimer, every modulus 7 to 31 and a modulator sequence
.param fin=1e9
.param tp={1/fin}
.param cycles=1330
.include circuits/divider.spice

* SUPPLY
vsupply vdd 0 {vdd}

* TAPS
* Eight phases with 50 ps edges, each through a kit buffer as a tap buffer would drive them.
vph0 ph0 0 pulse(0 {vdd} {2*tp+0*tp/8} 50p 50p {tp/2-50p} {tp})
vph1 ph1 0 pulse(0 {vdd} {2*tp+1*tp/8} 50p 50p {tp/2-50p} {tp})
vph2 ph2 0 pulse(0 {vdd} {2*tp+2*tp/8} 50p 50p {tp/2-50p} {tp})
vph3 ph3 0 pulse(0 {vdd} {2*tp+3*tp/8} 50p 50p {tp/2-50p} {tp})
vph4 ph4 0 pulse(0 {vdd} {2*tp+4*tp/8} 50p 50p {tp/2-50p} {tp})
vph5 ph5 0 pulse(0 {vdd} {2*tp+5*tp/8} 50p 50p {tp/2-50p} {tp})
vph6 ph6 0 pulse(0 {vdd} {2*tp+6*tp/8} 50p 50p {tp/2-50p} {tp})
vph7 ph7 0 pulse(0 {vdd} {2*tp+7*tp/8} 50p 50p {tp/2-50p} {tp})
xtap0 ph0 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2
xtap1 ph1 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
xtap2 ph2 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
xtap3 ph3 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_2
xtap4 ph4 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_2
xtap5 ph5 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_2
xtap6 ph6 0 0 vdd vdd t6 sky130_fd_sc_hd__buf_2
xtap7 ph7 0 0 vdd vdd t7 sky130_fd_sc_hd__buf_2
xtapdiv ph0 0 0 vdd vdd ck sky130_fd_sc_hd__buf_2

* DEVICES UNDER TEST
xdivider vdd 0 ck n0 n1 n2 n3 n4 out divider
xretimer vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 out d0 d1 d2 d3 d4 d5 fb retimer
xfbload fb vdd 0 0 vdd vdd fbin sky130_fd_sc_hd__dfxtp_1
cfbwire fb 0 10f

* WORD SOURCE
* The logic buffer on fb_clk, then the bridge into the Icarus word source, then kit
* buffers into the program pins.
xfbclk out 0 0 vdd vdd fbclk sky130_fd_sc_hd__buf_2
abridgein [fbclk] [fbclk_d] bridgein
.model bridgein adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
awords [fbclk_d] [nw4 nw3 nw2 nw1 nw0 dw5 dw4 dw3 dw2 dw1 dw0] null words
.model words d_cosim simulation="ivlng" sim_args=["divider_words"]
abridgeout [nw4 nw3 nw2 nw1 nw0 dw5 dw4 dw3 dw2 dw1 dw0] [na4 na3 na2 na1 na0 da5 da4 da3 da2 da1 da0] bridgeout
.model bridgeout dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
xbn0 na0 0 0 vdd vdd n0 sky130_fd_sc_hd__buf_2
xbn1 na1 0 0 vdd vdd n1 sky130_fd_sc_hd__buf_2
xbn2 na2 0 0 vdd vdd n2 sky130_fd_sc_hd__buf_2
xbn3 na3 0 0 vdd vdd n3 sky130_fd_sc_hd__buf_2
xbn4 na4 0 0 vdd vdd n4 sky130_fd_sc_hd__buf_2
xbd0 da0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xbd1 da1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xbd2 da2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xbd3 da3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xbd4 da4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xbd5 da5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2

.option klu
.save v(out) v(fb) v(t0) v(n0) v(n1) v(n2) v(n3) v(n4) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
* Start from zero rather than from the operating point, which leaves the flop and latch loops
* balanced at mid-rail and stalls the first time step.
.tran {tp/50} {cycles*tp} 0 {tp/50} uic

.control
shell iverilog -g2012 -o divider_words $ROOT/benches/divider_words.sv
run
set wr_singlescale
set wr_vecnames
wrdata divider.dat v(out) v(fb) v(t0) v(n0) v(n1) v(n2) v(n3) v(n4) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.endc
.end
