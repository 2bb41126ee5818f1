# Radtank xschem set-up: the kit's rc, then this folder for the project's own cells.
# PDK_ROOT must be set; PDK is set to ihp-sg13g2 here, whatever the shell says.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
# Each leaf is netlisted as a .subckt of its own, ports in the symbol's order.
set top_is_subckt 1
set spiceprefix 1
