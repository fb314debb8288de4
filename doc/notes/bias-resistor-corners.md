# Bias resistor drop moving by a factor of two

The first self-biased PMOS reference used rhigh for its drop. rhigh has corner
limits of plus and minus 25 % and a temperature coefficient of -2300 ppm/K, so
the drop moved from 0.20 V at ff_hot to 0.38 V at ss_cold and put M3C in triode
at ss_cold (operating points, schematic). Both bias resistors are now rppd
(plus and minus 10 %, +170 ppm/K), and the drop stays within 0.27 to 0.30 V.
