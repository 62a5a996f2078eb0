# The kit rc builds its paths from PDK, which the shell may set to another kit.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
