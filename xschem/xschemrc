# Dincap xschem setup on top of the IHP SG13G2 kit

# The kit rc reads the variant from the environment, which may name another kit
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)] || ![file isdir $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem]} {
  puts stderr "xschemrc: PDK_ROOT must point at the folder that holds ihp-sg13g2"
  exit 1
}
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# Project cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# Netlist each cell as .subckt CELL ports / .ends
set top_is_subckt 1
