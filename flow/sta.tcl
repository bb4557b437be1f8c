set out $::env(STA_DIR)

read_liberty $::env(LIBERTY)
read_verilog $out/bayfrac_logic.v
link_design bayfrac_logic
read_sdc [file join [file dirname [info script]] bayfrac_logic.sdc]

# Without a layout the nets take the Liberty file's Small wire-load table,
# which is its default but which OpenSTA applies only when named.
set_wire_load_model -name Small

check_setup -verbose

# REPORTS
foreach clock {fb_clk ref_clk} {
  report_checks -path_delay max -path_group $clock -fields {fanout capacitance slew} -digits 3 >> $out/timing.rpt
}
