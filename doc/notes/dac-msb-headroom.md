# Trim DAC MSB could not conduct at ss_cold

With minimum-length NMOS switches in every unit, bit 5 could not pass 4 uA
with `in` at 0.44 V at ss_cold, and its steering node rose to vdd. Each bit now
has one switch pair of L = 0.3 um, whose threshold is lower, with its width
scaled to the bit current.
