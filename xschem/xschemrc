# KOBOLD-TANK xschem setup

# Load the kit settings
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  puts stderr "xschemrc: PDK_ROOT is not set"
  exit 1
}
if {[info exists env(PDK)]} {set kt_pdk $env(PDK)} else {set kt_pdk sky130A}
source $env(PDK_ROOT)/$kt_pdk/libs.tech/xschem/xschemrc

# Add the project schematics
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
