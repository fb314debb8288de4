# Converge bench swept the wrong code

The converge bench first reported that a swept code differed from the FSM's
code. A `foreach` loop over the words `low` and `high` chose its branch with
`if $end = low`, which ngspice does not read as a comparison of strings, so
both passes took the `high` branch. The two sweeps are now written out one
after the other, and the check on the swept code caught the fault as meant.
