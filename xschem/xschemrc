# Renkit xschem setup: the kit's rc plus our own symbol folder

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  set env(PDK_ROOT) /opt/pdk
}
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# The kit's rc opens a TCP port for a waveform viewer. Batch exports run side by side and need none.
unset -nocomplain bespice_listen_port
