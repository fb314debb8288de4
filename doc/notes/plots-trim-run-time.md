# Trim curve run time

The trim curve sweeps the trip at each of the 64 codes, and at tt each code
takes about 5 to 6 s however few points its window holds. On a copy of the
curve's own deck at tt (plain ngspice), a sweep of one point took 5.8 s
against 1.7 s for a plain operating point at the same code, so the cost is the
operating point that opens each `dc`, which converges only by dynamic gmin
stepping. Setting the code lines by `alter` in place of `alterparam` and
`reset` did not help (5 to 8 s per code), because each sweep then starts from
the last code's solution and not from the nodesets, and neither did
`itl1=500` or source stepping first. The deck keeps the reset and a window of
0.25 uA either side of the expected trip at 10 nA steps, and the curve's run
took 304 s in `make plots`.
