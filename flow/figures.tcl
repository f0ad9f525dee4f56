# ---------------------------------------------------------------------------
# figures.tcl    slack and violation counts of a routed block
# ---------------------------------------------------------------------------

# Violations listed in a report of drt::check_drc
proc count_drc {path} {
  if {![file exists $path]} {
    error "no DRC report at $path"
  }
  set handle [open $path r]
  set count 0
  while {[gets $handle line] >= 0} {
    if {[string match "violation type:*" $line]} {
      incr count
    }
  }
  close $handle
  return $count
}

# Worst of a list of {label slack} pairs. A slack that is not a finite
# number below the period means nothing was timed, which is an error.
proc worst_slack {pairs period} {
  if {[llength $pairs] == 0} {
    error "no slack to judge"
  }
  set worst ""
  foreach pair $pairs {
    lassign $pair label slack
    if {![string is double -strict $slack] || $slack != $slack || $slack >= $period} {
      error "$label: slack '$slack' shows no timed path"
    }
    if {$worst eq "" || $slack < $worst} {
      set worst $slack
    }
  }
  return $worst
}
