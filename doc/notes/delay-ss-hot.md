# Delay over 10 ns at ss_hot with the gain stage's wire loads

With 5 fF on `b` and 2 fF on `vref`, on each stage node and on the switch
nodes, the delay was 11.86 ns at ss_hot and 9.90 ns at ss_cold (`delay`
bench, extracted core, runs `build/speed/delay_loaded_ss_hot` and
`delay_loaded_ss_cold`). The input path's time constant at ss_hot is
dominated by `b`, which sees 47 kohm, half of it in the diode of the
one-unit replica at the far end of the load resistor (see the note on the
time constants of the input path). The gain chain then took 2.6 to 4.9 ns
from `b` crossing its trip level to `cmp`, most of it in stage 1.

The gain stage was changed in four steps, each measured with the `delay`
bench at ss_hot on the extracted core. The table below lists them.

| Step | Delay at ss_hot |
|---|---|
| Landed, with the wire loads | 11.86 ns |
| Replica of four units in parallel, 7 um load resistor | 9.83 ns |
| Load resistor 4 um | 8.87 ns |
| Stage 1 of two units | 8.48 ns |
| Load resistor 3 um | 8.20 ns |
| Stage 2 of two units | 8.05 ns |

`b` now sees about 16 kohm at ss_hot (10 kohm of load resistor and 6 kohm
of replica diode). Every ratioed device is still the same unit, so the chain
and both replicas trip at the same level. The calibration capacitor was
scaled from 0.5 to 1.4 pF with the resistance on `b`, so the calibration RC
and the noise that a decision sees stay as they were. The extra units draw
about 45 uA at tt (five units of about 9 uA, an estimate from the unit current).

The final gain stage gives these delays (`delay` bench, extracted core,
runs `build/speed/f_delay_CORNER`).

| Corner | Rising | Falling |
|---|---|---|
| tt | 5.61 ns | 5.71 ns |
| ss_cold | 6.66 ns | 6.73 ns |
| ff_hot | 5.51 ns | 5.60 ns |
| ss_hot | 7.90 ns | 8.05 ns |

Note that the smaller resistance turns the first stage's trip mismatch to
its replica into about 2.9 times more offset current at ss_hot than before.
The four-unit replica and the two-unit stage 1 carry a quarter and a half of
the mismatch variance of one unit, which recovers part of it.

The calibration switch was later widened from 1 to 4 um (see the note on the
first calibration decision). Its larger drains on `b` raised the delay to
8.14 ns at ss_hot (7.99 ns rising) and 6.82 ns at ss_cold (6.75 ns rising),
runs `build/speed/sw4_delay_ss_hot` and `sw4_delay_ss_cold`. tt and ff_hot
were not run again after that change.
