# Untrimmed offset spread by a minimum-size first stage

With b tied through 50 kohm to a replica of the first gain stage, the first
stage's trip mismatch to its replica appears as input offset divided by the
resistance. With minimum input devices (0.15 um by 0.13 um, trip sigma about
23 mV) the untrimmed offset at tt spread from -0.93 to 4.88 uA over 10
mismatch samples (calibrate bench, schematic), and one sample fell outside the
trim range with a residual of 447 nA. The stage 1 and replica input devices
were made 0.4 um by 1 um, with the load widened to keep the trip near 0.7 V.
A 20-sample run of the rin bench at tt then gave a sigma of 678 nA for the
untrimmed offset at code 32 (shunt excluded), of which the gain stage is only
a small part: with its mismatch turned off the sigma was 585 nA. The rest
comes from the core (M1 and M3 against their replicas the most), which the
corner and mismatch work must enlarge.
