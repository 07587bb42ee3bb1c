# Least hold after the CLK edge at the pins that meets every hold check from a data input, in the session's time
# unit. Each path is {input arrival slack}: a minimum-delay path starts when its input changes (its external
# delay, counted from the edge at the CLK pin) and has slack to spare, so the input may change that much sooner.
# The latest of these times over all paths is the hold the inputs need.
proc least_input_hold {paths} {
  if {[llength $paths] == 0} {
    error "no hold path from a data input"
  }
  set worst ""
  foreach path $paths {
    if {[llength $path] != 3} {
      error "a hold path is not {input arrival slack}: $path"
    }
    lassign $path input arrival slack
    # An unconstrained path has an infinite arrival or slack, which is no figure either.
    if {![string is double -strict $arrival] || ![string is double -strict $slack]
        || !(abs($arrival) < 1e9) || !(abs($slack) < 1e9)} {
      error "the hold path from $input has no arrival or no slack"
    }
    set hold [expr {$arrival - $slack}]
    if {$worst eq "" || $hold > $worst} {
      set worst $hold
    }
  }
  return $worst
}
