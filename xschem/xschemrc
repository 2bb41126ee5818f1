# =====================================================================================================
# xschemrc: xschem set-up: the kit's rc, then the project's cells
# =====================================================================================================
# PDK_ROOT must be set; PDK is ihp-sg13g2 whatever the shell says
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
# Each leaf is netlisted as a .subckt of its own, ports in the symbol's order.
set top_is_subckt 1
set spiceprefix 1
