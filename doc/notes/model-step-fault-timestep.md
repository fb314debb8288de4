# Model steps stopped under the trim-DAC diode fault

With stage 1 of six units and the 39-cycle search, the fresh-clone CI run of
b9e4aca missed the planted fault with a unit missing from the trim DAC's
diode. Its `model` run at ff_hot stopped at 106 ns of the step transient
with a time step too small at `clk_drv`, so `model_trim_step` gave no value
instead of failing. The same run also missed CI's budget, 25 min 48 s on 8
cores and 186.9 CPU-minutes.

The step transient now runs at ngspice's default tolerance. The faulted
deck then finished (by hand from the run folder), and the unfaulted run at
ff_hot gave a model delay error of 2.2 % against 2.0 % before. `calibrate`
sweeps its coarse trip grids over 9.0 to 11.5 uA and 6.0 to 14.3 uA in place
of 6 to 16 uA and 4 to 18 uA, on the same grid points. The fresh-clone CI
run of 891d04d caught all three faults and gave every sample figure equal to
the run of b9e4aca, in 22 min 57 s and 166.3 CPU-minutes.
