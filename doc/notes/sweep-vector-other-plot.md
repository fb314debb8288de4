# Calibrate bench stopped on a vector of the coarse sweep

The calibrate bench first gave no figure at tt ("vector code_swept is not
available", both samples, extracted core). The trip is now found by a coarse
sweep on a 100 nA grid and then swept again on the 5 nA grid about it. Each
`dc` starts a new plot, so the swept code, computed in the coarse sweep's
plot, was no longer visible to the `print` after the fine sweep. The swept
code is now printed in the coarse sweep's plot and carried on as a variable,
as the residual already was. The next run at tt gave both samples' figures.
