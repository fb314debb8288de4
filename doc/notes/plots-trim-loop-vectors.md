# Trim curve lost its loop counter

The first run of the trim curve's deck stopped with "RHS code + 1 invalid"
after the first code (`signoff sim plots/plots.toml plot_trim --corner tt`).
The loop kept its code in a vector, and each `dc` makes its own plot current,
so the vector made before the sweep could no longer be read after it. The loop
now runs `foreach` over the 64 codes and carries the code and the sweep window
in control-language variables, which belong to no plot.
