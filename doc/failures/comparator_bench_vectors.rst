Offset search lost its bounds
=============================

What failed
   The comparator bench's bisection stopped with "RHS invalid" errors after its first step, and no
   offset was printed.

Cause
   Each tran opens a new plot, and vectors made with let in the plot of an earlier run are no longer
   found.

Fix
   The bench keeps everything that outlives a run (worst time, bisection bounds, power, offsets) in
   control variables with set, and turns a vector into a variable with $&.
