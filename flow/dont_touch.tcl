# ==============================================================================
# dont_touch.tcl  Analog drivers of dapra_ctrl kept through the flow
# ==============================================================================

# Every output but D and DRDY drives an analog net through a kit buffer of the
# RTL. Floorplan and timing-driven placement remove buffers, the resizer may
# size them, and port buffering would put a second buffer behind each, so
# every such driver is marked dont_touch before the first of those steps.
set block   [ord::get_db_block]
set drivers 0

foreach port [$block getBTerms] {
  set name [$port getName]
  if { [$port getIoType] ne "OUTPUT" || [regexp {^(D\[\d+\]|DRDY)$} $name] } {
    continue
  }

  set driver ""
  foreach pin [[$port getNet] getITerms] {
    if { [$pin isOutputSignal] } {
      set driver [$pin getInst]
    }
  }
  if { $driver eq "" } {
    error "dont_touch.tcl: output $name has no driver"
  }
  set master [[$driver getMaster] getName]
  if { ![string match sky130_fd_sc_hd__buf_* $master] } {
    error "dont_touch.tcl: output $name is driven by $master, not by a kit buffer"
  }

  $driver setDoNotTouch 1
  puts "dont_touch.tcl: $name driven by [$driver getName] ($master)"
  incr drivers
}

if { $drivers == 0 } {
  error "dont_touch.tcl: no analog driver found"
}
