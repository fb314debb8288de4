# Time step too small in the channel bench on the schematic core at ff_cold_hv

With reset released 3 us after the supply reaches 1.08 V, the `channel`
bench on the schematic core at the crossing ff_cold_hv (fast MOS, 1.32 V,
0 C, best-case resistors and capacitors) stopped with "Timestep too small"
4604.1 ns after the release, 3.6 ns after the column steps from 11 to 9 uA,
where `cmp` falls. It did so with and without the core's current probes
(runs `pu_ch_ffc_sch3` and `pu_ch_ffc_sch`) and with 210 and 220 ns supply
ramps, which move the release by 8 and 16 ns (runs `pu_ch_ffc_sch2` and
`pu_ch_ffc_sch4`), always at the same point after the release. The bench
with the earlier release at 3000 ns finished there (code 31, residual
16.0 nA, 406.9 uW, run `old_ffc_sch`), and so did the extracted core with
the new release (code 31, residual 17.3 nA, 0 wrong decisions, run
`pu_ch_ffc`).

The search transient runs at reltol=1e-3 with a 1 ns longest step (see the
design note on the search transient's time step). The cause was not found
beyond that point in time, and nothing was changed for it. The schematic
split of the core's supply current at ff_cold_hv is therefore missing from
the datasheet. The four sign-off corners run the extracted core, and the
`channel` bench finished at each of them with the new release.

## Full-scale swings

The `channel` bench later gained decisions 1 uA from the threshold straight
after the 20 uA and 0 uA slots. With the 1 ns longest step of its search
transient, the run at ff_cold_hv on the extracted core stopped with a time
step too small 7 ns after the column's step from 0 to 11 uA (`signoff sim
crossings/crossings.toml channel --corner ff_cold_hv`, 2026-12-26). The same
deck finished with a 0.5 ns longest step (372 s) and with trtol left at 1
(403 s), both with no wrong decision and a residual of 22.7 nA, by hand
from the run folder. The bench now steps at 0.5 ns at most.
