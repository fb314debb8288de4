# Trim DAC sink output resistance too low

NMOS devices of this kit in weak inversion show an Early voltage of only 1 to
3 V, even at L of 4 to 12 um. Self-cascode and plain cascode sinks for the
31.5 LSB fixed current gave only 4 to 20 Mohm at `in`. The fixed sink now uses
a regulated cascode (a one-transistor loop with a 250 nA load), which gives
100 to 500 Mohm. An early wide-swing reference also left its cascode in triode
at ff_hot, because the `ibn` port sat at only 0.11 V. A reference of stacked
diodes removed that.
