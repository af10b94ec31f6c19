read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db [file join $::env(TUPWIN_RESULTS) 6_final.odb]

# The SDC's loads come before the parasitics, which would otherwise be timed against stale loads
set ::clock_tree_built 1
read_sdc $::env(TUPWIN_SDC)
read_spef [file join $::env(TUPWIN_RESULTS) 6_final.spef]

read_vcd -scope activity_tb/dut [file join $::env(TUPWIN_OUT) activity.vcd]
report_power
report_power -instances [get_cells *] > [file join $::env(TUPWIN_OUT) power_instances.rpt]
