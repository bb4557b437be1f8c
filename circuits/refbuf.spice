.subckt refbuf vdd vss in out
Xin in vss vss vdd vdd mid sky130_fd_sc_hd__inv_2 $ small input load on the pad route
Xout mid vss vss vdd vdd out sky130_fd_sc_hd__inv_4 $ sharp edge into the PFD and sampler clocks
.ends refbuf
