# xschem set-up of cliprim
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]

# Netlist a schematic as a subcircuit of its pins
set top_is_subckt 1
