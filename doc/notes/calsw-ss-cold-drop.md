# Calibration switch dropping 0.25 V at ss_cold

The rin bench at ss_cold showed the `ical` port at 0.68 V while `in` sat at
0.43 V. Near 0.4 V the PMOS half of each transmission gate is off at 1.08 V,
and the minimum-length NMOS half, with its threshold near 0.55 V and body
effect, was barely on. The drop left the bench source only 0.4 V of its
0.25 V minimum headroom to spare and made the port voltage differ between the
two states. The NMOS halves are now 2 um by 0.3 um, where the threshold is
lower, and the port sits at 0.46 V at ss_cold (rin bench, schematic).
