# Channel figures lost after linearize

The channel bench printed no figures on its first run, and the log said that
`cal_cycles` did not exist. `linearize` starts a new plot and makes it current,
so the vectors computed from the transient before it were no longer visible to
the `print` after it. The calibration and power figures are now printed before
the decisions are read from the linearized plot.
