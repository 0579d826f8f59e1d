# penbolo xschem setup
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# add project cells
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
