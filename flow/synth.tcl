set liberty $::env(LIBERTY)
set out $::env(STA_DIR)

# The power-gating cells need a second supply and the probe cells carry metal
# on every layer, so neither is mapped to.
set dont_use {}
foreach pattern {*lpflow* *probe*} {
  lappend dont_use -dont_use $pattern
}

# READ
yosys read_liberty -lib $liberty
yosys read_slang --top bayfrac_logic {*}$::env(LOGIC)
yosys hierarchy -check -top bayfrac_logic

# GENERIC SYNTHESIS
# Adders are built as Han-Carlson prefix trees. The default ripple carry left
# the longest fb_clk path at 36 ns at ss instead of 27 ns, and Kogge-Stone
# took over eight minutes in ABC. The generic ABC pass inside synth is left
# out and the cell mapping runs its own script, because the two together
# folded the prefix trees back into carry chains (a registered 22-bit sum
# took 7.6 ns at ss instead of 2.9 ns).
yosys synth -top bayfrac_logic -flatten -noabc -extra-map +/choices/han-carlson.v

# CELL MAPPING
set constraints [open $out/abc.constr w]
puts $constraints "set_driving_cell sky130_fd_sc_hd__buf_2"
puts $constraints "set_load 5"
close $constraints

yosys dfflibmap -liberty $liberty {*}$dont_use
# The mapping script keeps the adder structure, with structural choices from
# dch alone and no dc2 rewriting, and maps every path for delay. Buffer trees
# are built for a fanout of six at most, because the default left nets of ten
# on small cells inside the fb_clk paths (0.2 to 0.5 ns on the longest ones).
set script "+strash;dch;map,-D,2000;cleanup;buffer,-N,6;upsize,-D,2000;dnsize,-D,2000;stime,-p"
yosys abc -liberty $liberty -constr $out/abc.constr {*}$dont_use -script $script
yosys opt_clean -purge

# NETLIST FOR STA
# Constants become tie cells and port-to-port assigns become buffers,
# because OpenSTA reads a netlist of cell instances alone.
yosys setundef -zero
yosys splitnets
yosys opt_clean -purge
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys insbuf -buf sky130_fd_sc_hd__buf_2 A X
yosys check -assert -mapped

# Flops are named after their outputs, so that paths read by register name.
yosys rename -wire -suffix _reg t:sky130_fd_sc_hd__*df*
yosys tee -o $out/cells.txt stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $out/bayfrac_logic.v
