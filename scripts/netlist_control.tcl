# control transistor netlist
set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

read_lef $cells/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $cells/lef/sky130_fd_sc_hd.lef
read_liberty $cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $::env(VERILOG)
link_design control

# tie the cells' supplies and wells to the module's own supply ports
add_global_connection -net vdd -pin_pattern {^VPWR$} -power
add_global_connection -net vdd -pin_pattern {^VPB$}
add_global_connection -net vss -pin_pattern {^VGND$} -ground
add_global_connection -net vss -pin_pattern {^VNB$}
global_connect

write_cdl -masters $cells/spice/sky130_fd_sc_hd.spice $::env(OUT)
exit
