# Operating points found only by the transient fallback

## 1 Bench references

Every bench current (`ith`, `ical`, `ibias`, the column source and the
injection of the converge bench) is a cascoded kit PMOS mirror whose diode
node is pulled down by the reference sink `tb_refsink` in
`benches/common/isource.sp`. The ideal source that sets the current stays at
the top of the deck, from a node `*_set` to ground, so sweeps, `alter`, PWL
steps and the noise analysis's input source act on it as before. The sink
copies that current through a zero-volt source and draws it out of the diode
node with two smooth factors, given in the table below.

| Factor | Value | Purpose |
|---|---|---|
| diode node | 0.5 (1 + tanh((v(ref) - 30 mV) / 10 mV)) | no current once the node nears ground |
| supply | 0.6 + 0.4 tanh((v(vdd) - 0.95 V) / 15 mV) | a fifth of the current below about 0.92 V, all of it above 1 V |

At a supply of 1.08 V and above, with the diode node above 0.1 V, the sink
carries the set current to within 1e-6 of it (10 pA at 10 uA), so no bench
figure moves. The lowest diode node is that of the column source at 20 uA,
0.37 V at ss_cold, and the rig's three nodes sit at 0.53 V there (rin
bench's deck, plain ngspice). In a power-up bench `ibias` stays at a fifth of
its value until the ramp passes about 0.92 V and is complete by 1.0 V.

The rig's `.nodeset` of the three diode nodes at vdd - 0.6 V, and its copies
in the saturation and core_rin decks, are removed (see section 3).

## 2 Cause

The ideal sinks drove their PMOS diode nodes far below ground whenever
ngspice stepped the supply or gmin, because a diode at a low supply cannot
carry 10 uA. On sample 37 of the calibrate bench at ss_hot (40 samples) the
transient fallback failed as well ("Timestep too small", trouble at
`ith_ref`), so that run gave no figure. With the node clamp alone, the
calibrate bench at ss_hot converged in all five analyses of samples 1 and 2
by dynamic gmin stepping, and the op of sample 37 by source stepping (plain
ngspice on that sample's deck).

The saturation bench still fell back at ss_hot. Its bias generator alone
(schematic, ss_hot) failed gmin stepping and source stepping, converged
directly once the replica amplifier was replaced by an ideal one, and with
gmin stepping once `vtrip` was held by a source. A DC sweep of the supply at
full reference current shows why source stepping fails. Between 0.82 and
0.825 V the bias generator has two stable states, one with the start-up boost
on (`vcg` 0.551 V, `br` 0.651 V) and one with the replica loop in control
(`vcg` 0.571 V, `br` 0.579 V). Swept upward the solution jumps at 0.83 V,
and swept downward at 0.815 V. Source stepping must pass this fold and fails
there. Above 0.84 V both sweeps agree to within 0.1 mV, so the operating
point is unique over the specified supply range.

With the reference current cut to almost nothing below 0.92 V the fold was
avoided at ss_hot, but at ss_cold the replica amplifier then has no tail
current at low supply, `vcg` floats between 0.02 and 0.47 V from one sweep
point to the next, and source stepping failed again. A floor of 2 % to 20 %
of the current at low supply keeps the bias generator defined and avoids the
fold, and each such floor gave the saturation bench's operating point by
source stepping at ss_hot and ss_cold.

The internal nodes of the `rppd` resistors and the noise nodes of the PSP
devices, which ngspice named on the way to the earlier failures, were not a
cause of their own. With ideal resistors in place of the three `rppd` of the
bias generator its operating point failed just the same. ngspice still warns
of a singular matrix at PSP noise nodes (`#NOI`), at the gain stage's `vref`
and at the idle column source's `n2` in its first Newton attempt, at tt on
the unchanged deck as well, and gmin stepping then converges. The DAC's two
regulated loops needed nothing beyond the mended references.

## 3 Remaining sensitivity

At ss_hot the whole channel's operating point still needs gmin or source
stepping, and whether a given analysis gets there depends on small changes
of the deck. With a floor of 10 % and the rig's nodeset, samples 21 and 28
of the calibrate bench fell back and the untrimmed sweep of sample 28 failed
outright (run `cal40_nodeset_ss_hot`, samples 1 to 32), and so did the fine
sweep at 100 C of sample 10 of the drift bench (run `s3_ss_hot_drift`).
Without the nodeset sample 17 failed outright instead (run
`cal40_bare_ss_hot`, samples 1 to 19). Floors of 2 % and 20 %, and a knee at
0.9 V, all without the nodeset, converged on all three failing analyses
(plain ngspice on the runs' own decks). The deck keeps the 20 % floor
without the nodeset.

Over 40 samples at ss_hot (run `h_cal40_ss_hot`) 38 samples converge in
every analysis without the fallback, sample 28 falls back once and still
gives its figures, and sample 21 fails outright in the transient's
operating point ("Timestep too small", trouble at `ith_ref`), so that run
gives no figure. Sample 37 converges and settles on code 40 with a residual
of 21.2 nA. The goal of every analysis without the fallback, and a figure on
every sample, is therefore not met at ss_hot. What remains lies in the
channel's own operating point at ss_hot, which reaches gmin stepping's end
only on some decks, and as far as traced in the replica loop and its
start-up boost (section 2). No bench-side fix that holds over the samples
was found.

Figures that come from operating points reached by different stepping paths
agree only to ngspice's tolerance. The same calibrate samples at ss_hot gave
residuals and untrimmed offsets up to 0.22 nA apart between the deck with the
10 % floor and the nodeset and the final deck, although neither fell back on
those samples (samples 10, 22, 36 and 39 of runs `cal40_nodeset_ss_hot` and
`h_cal40_ss_hot`).

## 4 Runs

The runs below were made with `signoff sim` on the extracted core (the
saturation bench: schematic core devices), each in its own folder
`build/PREFIX_CORNER_BENCH` (`h_cal_tt`, `h_conv_tt` and `h_cal40_ss_hot`
for the calibrate and converge runs). A fallback is counted from ngspice's
own log of each run (`Note: Transient op started`), because `signoff sim`
prints no note of it, and a run fails when ngspice stops with an error. The
prefix `h` is the final deck, and `s3` and `g` the deck with the 10 % floor
and the rig's nodeset. The drift bench ran its first two samples, except at
ss_hot (10 samples). Each cell of the table below gives the fallbacks, the
failed runs and the number of runs.

| Bench | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| `channel` | 0, 0 of 1 (s3) | 0, 0 of 1 (h) | 0, 0 of 1 (g) | 0, 0 of 1 (h) |
| `calibrate` | 0, 0 of 2 (h) | not run | not run | 3, 1 of 40 (h) |
| `converge` | 0, 0 of 1 (h) | 0, 0 of 1 (h) | 0, 0 of 1 (g) | 0, 0 of 1 (h) |
| `drift` | 0, 0 of 2 (s3) | 0, 0 of 2 (s3) | 0, 0 of 2 (g) | 1, 1 of 10 (s3) |
| `delay` | 0, 0 of 1 (s3) | 0, 0 of 1 (h) | 0, 0 of 1 (h) | 0, 0 of 1 (h) |
| `rin` | 0, 0 of 1 (s3) | 0, 0 of 1 (h) | 0, 0 of 1 (h) | 0, 0 of 1 (h) |
| `saturation` | 0, 0 of 1 (s3) | 0, 0 of 1 (h) | 0, 0 of 1 (h) | 0, 0 of 1 (h) |
| `replica_loop` | 0, 0 of 1 (s3) | 0, 0 of 1 (h) | 0, 0 of 1 (h) | 0, 0 of 1 (h) |
| `dac_loop` | 0, 0 of 1 (s3) | 0, 0 of 1 (h) | 0, 0 of 1 (h) | 0, 0 of 1 (h) |
| `noise` | 0, 0 of 1 (s3) | 0, 0 of 1 (h) | 0, 0 of 1 (h) | 0, 0 of 1 (h) |
| `startup` | 0, 0 of 1 (s3) | 0, 0 of 1 (h) | 0, 0 of 1 (h) | 0, 0 of 1 (h) |
| `trimdac_dnl` | 0, 0 of 1 (s3) | 0, 0 of 1 (h) | 0, 0 of 1 (h) | 0, 0 of 1 (h) |
| `model` | not run | 0, 0 of 1 (h) | 0, 0 of 1 (h) | 0, 0 of 1 (h) |
| `core_rin` | 0, 0 of 1 (s3) | 0, 0 of 1 (h) | 0, 0 of 1 (h) | 0, 0 of 1 (h) |

On the final deck the figures at tt equal those of the unchanged deck: the
calibrate bench's samples 1 and 2 settle on codes 27 and 34 with residuals
of 74.04 and 52.47 nA and untrimmed offsets of -503.33 and 367.32 nA, and
the converge bench prints the same line (runs `h_cal_tt` and `h_conv_tt`
against the unchanged deck's). Every row figure of the other benches at
ss_cold, ff_hot and ss_hot equals the sign-off run's, to the digits it prints, with
one exception. The startup bench settles later, in 1.83 us at ss_cold,
1.64 us at ff_hot and 2.04 us at ss_hot against 1.74, 1.35 and 1.93 us,
because `ibias` now reaches its full value only once the 200 ns ramp passes
1.0 V. The calibrate bench was not run at ss_cold and ff_hot, nor the drift
bench on the final deck at ss_hot, whose failing analysis of sample 10
converges by source stepping on the final deck (plain ngspice on that run's
deck).

The sweeps of the channel, calibrate, converge and drift benches still start
three points before their range (see the note on the false trip at the start
of a sweep). The lead points cost little and are left in place.

## 5 Whole deck and a fourth attempt

With the shaped noise and the search transient at reltol=1e-3 merged, a
fresh-clone CI run of 3e3ef82 ran every bench at the four corners, the
calibrate bench on samples 1 to 20 at each, without the transient fallback
(no fallback in any ngspice log of its sign-off and fault runs), and so did
every bench of `make crossings` at its six crossings. The startup bench,
timed from the supply's crossing of 1.08 V, settled in 1.49, 1.63, 1.48 and
1.84 us at tt, ss_cold, ff_hot and ss_hot in that run.

Over 40 samples at ss_hot on that deck (run `cal40_ss_hot`), samples 21 and
28 give no figure. Sample 28 fails in the search transient's operating
point, sample 21 in the first point of its code-32 sweep. A fourth attempt
was made on scratch copies of those two decks, each analysis alone in plain
ngspice:

| Change | Sample 21, sweep point | Sample 28, transient |
|---|---|---|
| none | fallback fails | fallback fails |
| nodeset of the start-up detector off (`sx` at 0, `sxb` at vdd) | gmin stepping | fallback fails |
| the same with reltol=1e-4 | | fallback fails |
| the same with `gminsteps=100` | | fallback fails |
| the same and `vcg` at 0.60 V | | gmin stepping |
| the same and `vcg` at 0.45, 0.55 or 0.73 V | | fallback fails |

Only a nodeset of `vcg` within about 10 mV of its solution (0.606 V at
ss_hot) brought sample 28 through, while `vcg` lies between 0.43 V
(ff_hot) and 0.73 V (ss_cold) over the corners. A fixed value would only
move the failure, as the three deck variants above did, so none of this
was put into the benches, and the two samples stay in the pending list.
A nodeset taken from a converged operating point of the core alone in the
same run, before the whole channel is solved, was not tried.

A fifth attempt started the calibrate bench with a power-up pass: a 2.6 us
transient from 0 V with the FSM's reset levels, whose operating point is
trivial, and then a nodeset of 19 nodes of the bias generator (`vcg`,
`vbp`, `vbpc`, `vcn`, `vcas`, the replica amplifier, the replica and the
start-up detector) at the levels that it reached, for every later analysis.
A nodeset of `vcg` and the detector alone left sample 22 failing (run
`cal40b_ss_hot`). With the 19 nodes, every operating point of the 40
samples at ss_hot converged without the fallback (run `cal40c_ss_hot`), but
two runs stopped with a time step too small in a transient: sample 30 in
the search transient at 517 ns, and sample 32 in the power-up pass at
214 ns at the clock buffer's input. The pass also costs about 10 s a run.
Run again with the power-up pass at the bench's reltol=1e-4 and a 2 ns
longest step (run `cal40d_ss_hot`), samples 30 and 32 finished, but the
search transient's operating point of sample 39 failed in gmin stepping,
source stepping and the fallback, with the nodeset in place. The nodeset
came from the power-up's last point, `vcg` at 0.6053 V. The pass was not
put into the bench, because it only moved the failure to another sample,
and the two samples of the present bench stay in the pending list. The
operating point at ss_hot needs a change that makes it well conditioned,
most likely in the replica loop and its start-up boost, rather than a
better first guess.

## 6 With the six-unit stage 1 and the voted search

With stage 1 of six units, the 3.5 um load resistor and the 39-cycle
search, 40 samples at ss_hot (`make calibrate-40`, extracted core) left
samples 28 and 21 with a figure where the earlier design gave none, but
four samples miss a figure. The search transient's operating point of
sample 37 fails with trouble at `ith_ref`, the first point of the code-32
sweep of samples 21 and 39 fails the same way after the fallback (they give
a residual but no untrimmed offset), and the search transient of sample 36
stops at 1.82 us with a time step too small. The fallback's messages name
`xdut.xgain.vref` as singular while it runs. The failures move with every
change of the channel, which again points at the conditioning of the
operating point rather than at one sample.
