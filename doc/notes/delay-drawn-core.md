# Delay over 10 ns on the drawn core

With the 48 um M2C and 15.5 fF of wiring, `b` carries about 55 fF on the drawn
core, and the 50 kohm load gave 12.6 ns at ss_cold (`delay` bench, extracted
core). The load resistor was shortened to 7 um, about 20 kohm at tt, and the
delay fell to 8.6 ns at ss_cold. Stage 1's trip mismatch to its replica then
enters the offset through a smaller resistance, and the untrimmed sigma at tt
rose from 344 to 451 nA (20 samples of the `rin` bench, extracted core).
