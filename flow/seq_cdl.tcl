set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set build [expr {[info exists ::env(SEQ_BUILD)] ? $::env(SEQ_BUILD) : "build/seq"}]

read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog $build/duivi_seq_core.v
link_design duivi_seq_core

# SUPPLY NETS
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

write_cdl -masters $kit/cdl/sg13g2_stdcell.cdl $build/duivi_seq_core.cdl
exit
