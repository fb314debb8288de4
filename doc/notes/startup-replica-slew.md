# Calibration on an unsettled bias after power-up

With the 5 pF compensation on `vcg`, the channel bench at tt settled on code 7
and made 9 wrong decisions, where the calibrate bench, which starts from an
operating point, settles on codes 24 to 35 (channel bench, extracted core).
The replica amplifier charges `vcg` with about 1 uA, so after the supply ramp
`vcg` reaches its level within 0.3 mV only after 3.5 us at tt and 5.3 us at
ss_cold (start-up transient of the replica loop deck). Reset was released 2 us
after the supply was up, so the search ran on a moving bias. The channel's
start-up time is now 6 us, and the channel bench releases reset then. It makes
no wrong decision at tt, ss_cold or ff_hot (channel bench, extracted core).
