# Worst borrowed share of a latch's lending window, in percent, from OpenSTA's report text, which alone gives
# both figures. Recovery checks on the latches' resets come in the same report and lend nothing.
proc latch_borrow_share {text} {
  set latch_paths 0
  set worst 0.0
  foreach block [lrange [split [string map {"Startpoint: " "\x01"} $text] "\x01"] 1 end] {
    if {![regexp {level-sensitive latch} $block]} {
      continue
    }
    incr latch_paths
    if {![regexp -line {^max time borrow\s+(-?[0-9.]+)$} $block -> lend]
        || ![regexp -line {^actual time borrow\s+(-?[0-9.]+)$} $block -> take]} {
      error "a latch path has no borrow figures"
    }
    if {$lend <= 0} {
      error "a latch with no time to lend"
    }
    set share [expr {100.0 * $take / $lend}]
    if {$share > $worst} {
      set worst $share
    }
  }
  if {$latch_paths == 0} {
    error "no latch path in the report"
  }
  return $worst
}
