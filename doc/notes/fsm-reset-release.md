# FSM reset released without a synchroniser

Every register of the calibration FSM took `rst_n` directly as its
asynchronous reset. A release close to a rising clock edge could then leave
some registers in reset and start others, so the search could begin with a
broken trial mask. The constraints of the FSM's OpenROAD flow could only time
the release as a clocked input, so the chip would have had to release `rst_n`
in the first quarter of a clock period.

The FSM now runs a two-stage synchroniser of the release, and the search
registers hold their reset values until its output is high. The two cycles
replace the two settling cycles at code 32, so calibration still takes 33
cycles from the release. The FSM's Icarus test and the FSM bench around the
model give the same schedule as before, with no failure.
