# ==============================================================================
# xschemrc   Kit set-up plus the project's own cells
# ==============================================================================
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
set netlist_type spice
set top_is_subckt 1
