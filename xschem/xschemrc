# Kudra: the kit's xschem setup, then this folder for the project's cells
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# netlist each cell as a .subckt so the SPICE level above can include it
set top_is_subckt 1
