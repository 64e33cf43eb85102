# kit set-up, then this folder
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]

# no listening port for batch netlisting
set bespice_listen_port {}
