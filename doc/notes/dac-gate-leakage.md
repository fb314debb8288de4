# Trim DAC output resistance lost to gate leakage at ff_hot

Gate tunnelling of the switches on `in` (about 1.3 nA per um2 at 1 V) pulled
the output resistance at code 63 down to 5 to 25 Mohm at ff_hot. The switch
gate area was kept small, which raised it to 51 Mohm.
