# blendsm schematics: the kit's symbols plus this folder
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/xschem

# batch netlisting
set top_is_subckt 1
set bespice_listen_port {}
