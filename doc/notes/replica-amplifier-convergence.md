# Operating point lost with a high-gain replica amplifier

With the replica amplifier's mirrors 3 or 4 um long, ngspice's operating point
failed at every corner ("gmin stepping failed", "source stepping failed"), and
the runs went on from an unconverged point (op bench at tt, ss_cold and
ff_hot, schematic). At 2 um the operating point converges everywhere. The
amplifier's own offset, 6 to 8 mV at 2 um, is left as it is and enters the
systematic offset through the replica resistor.
