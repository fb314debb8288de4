# Model bench steps after a deep overdrive

The first run of the model bench at tt (extracted core) gave 7.81 ns for the
1 uA rising step, while its neighbours in overdrive (8.42 ns at 0.5 uA and
6.57 ns at 1 uA) and the `delay` bench (7.19 ns) put it near 7.1 ns. Two
faults of the bench's own PWL were found. The step times were written with
four significant digits, so every input edge after 1 us was 1 ns long instead
of 0.5 ns. The 1 uA step also ran last, only 40 ns after the 5 uA falling
step had pulled `b` far below its trip.

The times are now written with nine digits, the 1 uA step runs first after the
100 ns lead, and each start level is held for 60 ns. The next run at tt gave
7.19 ns rising and 7.22 ns falling (model bench, extracted core). Both changes
were made together, so that run does not tell which of the two causes
dominated.
