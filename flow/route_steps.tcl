# detailed_route stops after its set-up (-single_step_dr), and the router's own schedule (FlexDR strategy)
# runs here step by step; only iterations 1 and 2 differ, ripping up the nets of a violation rather than
# every net of every tile, which after iteration 0 is every tile of the die

set shape_cost  8
set marker_cost 32

# size, offset, maze passes, drc, marker and fixed shape costs (in shape_cost and marker_cost), marker
# decay, ripup (0 nets of a violation, 1 every net, 2 nets near a violation), follow guides
set schedule {
  {7  0  3  1 0   1 0.950 1 1}
  {7 -2  3  1 1   1 0.950 0 0}
  {7 -5  3  1 1   1 0.950 0 0}
  {7  0  8  1 1   2 0.950 0 0} {7 -1  8  1 1   2 0.950 0 0} {7 -2  8  1 1   2 0.950 0 0}
  {7 -3  8  1 1   2 0.950 0 0} {7 -4  8  1 1   2 0.950 0 0} {7 -5  8  1 1   2 0.950 0 0}
  {7 -6  8  1 1   2 0.950 0 0}
  {7  0  8  2 1   3 0.950 0 0} {7 -1  8  2 1   3 0.950 0 0} {7 -2  8  2 1   3 0.950 0 0}
  {7 -3  8  2 1   3 0.950 0 0} {7 -4  8  2 1   3 0.950 0 0} {7 -5  8  2 1   4 0.950 0 0}
  {7 -6  8  2 1   4 0.950 0 0} {7 -3  8  1 1   4 0.950 1 0}
  {7  0  8  4 1   4 0.950 0 0} {7 -1  8  4 1   4 0.950 0 0} {7 -2  8  4 1  10 0.950 0 0}
  {7 -3  8  4 1  10 0.950 0 0} {7 -4  8  4 1  10 0.950 0 0} {7 -5  8  1 1  10 0.950 2 0}
  {7 -6  8  4 1  10 0.950 0 0} {5 -2  8  1 1  10 0.950 1 0}
  {7  0  8  8 2  10 0.950 0 0} {7 -1  8  8 2  10 0.950 0 0} {7 -2  8  8 2  10 0.950 0 0}
  {7 -3  8  8 2  10 0.950 0 0} {7 -4  8  1 1  50 0.950 2 0} {7 -5  8  8 2  50 0.950 0 0}
  {7 -6  8  8 2  50 0.950 0 0} {3 -1  8  1 1  50 0.950 1 0}
  {7  0  8 16 4  50 0.950 0 0} {7 -1  8 16 4  50 0.950 0 0} {7 -2  8 16 4  50 0.950 0 0}
  {7 -3  8  1 1  50 0.950 2 0} {7 -4  8 16 4  50 0.950 0 0} {7 -5  8 16 4  50 0.950 0 0}
  {7 -6  8 16 4 100 0.990 0 0} {3 -2  8  1 1 100 0.990 1 0}
  {7  0 16 16 4 100 0.990 0 0} {7 -1 16 16 4 100 0.990 0 0} {7 -2 16  1 1 100 0.990 2 0}
  {7 -3 16 16 4 100 0.990 0 0} {7 -4 16 16 4 100 0.990 0 0} {7 -5 16 16 4 100 0.990 0 0}
  {7 -6 16 16 4 100 0.990 0 0} {3  0  8  1 1 100 0.990 1 0}
  {7  0 32 32 8 100 0.999 0 0} {7 -1 32  1 1 100 0.999 2 0} {7 -2 32 32 8 100 0.999 0 0}
  {7 -3 32 32 8 100 0.999 0 0} {7 -4 32 32 8 100 0.999 0 0} {7 -5 32 32 8 100 0.999 0 0}
  {7 -6 32 32 8 100 0.999 0 0} {3 -1  8  1 1 100 0.999 1 0}
  {7  0 64  1 1 100 0.999 2 0} {7 -1 64 64 16 100 0.999 0 0} {7 -2 64 64 16 100 0.999 0 0}
  {7 -3 64 64 16 100 0.999 0 0} {7 -4 64 64 16 100 0.999 0 0} {7 -5 64 64 16 100 0.999 0 0}
  {7 -6 64 64 16 100 0.999 0 0}
}

set iteration 0
foreach step $schedule {
  if {$iteration > $::env(DETAILED_ROUTE_END_ITERATION)} {
    break
  }
  lassign $step size offset passes drc marker fixed decay ripup follow
  drt::step_dr $size $offset $passes [expr {$drc * $shape_cost}] [expr {$marker * $marker_cost}] \
    [expr {$fixed * $shape_cost}] $decay $ripup $follow
  incr iteration
  if {[drt::detailed_route_num_drvs] == 0} {
    break
  }
}

# routes, DRC report and route__drc_errors
drt::step_end
