# Trip curve data without names

The trip transfer's first data (`signoff sim plots/plots.toml plot_trip`) had
no header line and repeated the sweep value before every column, because the
deck did not set `wr_singlescale` and `wr_vecnames` before its `wrdata`. The
curve script refused the file ("data before a header line"). The deck now sets
both, as the other curve decks do.
