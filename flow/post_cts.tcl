# Clock tree names

# Rename the tree's cells and nets without brackets. The tree is named after the clock port
# in_vec[8], and the flow's SPEF writes those names escaped, which its reader then fails to
# match, so the clock wires would go unannotated in the final timing.
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  set name [$inst getName]
  if {[string match clkbuf_* $name] || [string match clkload* $name]} {
    $inst rename [string map {[ _ ] _} $name]
  }
}
foreach net [$block getNets] {
  set name [$net getName]
  if {[string match clknet_* $name]} {
    $net rename [string map {[ _ ] _} $name]
  }
}
