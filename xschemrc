# xschem set-up of the project: xschem's own devices, the PDK's symbols under
# $PDK_ROOT (never copied here) and the project's symbols in xschem/.
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  puts stderr {error: PDK_ROOT is not set; it must point at the folder that holds sky130A}
} elseif {![file isdirectory $env(PDK_ROOT)/sky130A/libs.tech/xschem]} {
  puts stderr "error: no xschem library of the PDK at $env(PDK_ROOT)/sky130A/libs.tech/xschem"
}

set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
if {[info exists env(PDK_ROOT)]} {
  append XSCHEM_LIBRARY_PATH :$env(PDK_ROOT)/sky130A/libs.tech/xschem
}
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/xschem
