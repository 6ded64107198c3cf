#!/usr/bin/env tclsh

set flow_dir [file normalize [file dirname [info script]]]
set root [file dirname $flow_dir]
set work [file join $root build flow]

if {![info exists ::env(FLOW_HOME)] || ![file exists [file join $::env(FLOW_HOME) Makefile]]} {
  puts stderr "rx_logic.tcl: FLOW_HOME does not point at the OpenROAD flow"
  exit 2
}
set targets [expr {[llength $argv] ? $argv : {finish vars}}]

# FRESH WORK AREA
foreach folder {rtl setup logs objects reports results} {
  file delete -force [file join $work $folder]
}
file mkdir [file join $work rtl] [file join $work setup]

# SETUP SNAPSHOT
# The stages read the constraints again and again, so they read a copy that an edit cannot change.
foreach name {config.mk rx_logic.sdc make_tracks.tcl fastroute.tcl} {
  file copy [file join $flow_dir $name] [file join $work setup]
}
set setup [file join $work setup]

# RTL SNAPSHOT
set sources [lsort [glob -nocomplain [file join $root rtl *.sv]]]
if {![llength $sources]} {
  puts stderr "rx_logic.tcl: no RTL in [file join $root rtl]"
  exit 2
}
foreach source $sources {
  file copy $source [file join $work rtl]
}

# STOCK FLOW
# make runs from the work area, so nothing the tools drop in their working folder lands in
# FLOW_HOME or the repository.
cd $work
set command [list make -f [file join $::env(FLOW_HOME) Makefile] \
  DESIGN_CONFIG=[file join $setup config.mk] \
  WORK_HOME=$work FLOW_VARIANT=base NUM_CORES=2 \
  RX_LOGIC_RTL=[file join $work rtl] RX_LOGIC_FLOW=$setup {*}$targets]
if {[catch {exec {*}$command >@ stdout 2>@ stderr} message]} {
  puts stderr "rx_logic.tcl: the flow failed: $message"
  exit 1
}
