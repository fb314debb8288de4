# Noise bench read the gain as a square root

The first noise bench took the transimpedance as the square root of the ratio
of ngspice's output and input noise spectra and reported 11 uA of input noise.
Those spectra are densities, not squared, so their ratio is the gain itself.
An AC run of the same operating point gave 41 kohm at tt, which the corrected
ratio matches. The input noise is 56 nA at tt (`noise` bench, extracted core).
