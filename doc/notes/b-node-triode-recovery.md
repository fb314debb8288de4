# Slow decisions from cascodes in triode

The first channel at tt took 13.8 ns for a 1 uA step (delay bench, schematic,
stand-in gain stage). With `b` a pure current-source node, any imbalance drove
it to the edge of its range, where M2C (low side) or M3C (high side) left
saturation. The node then merged with the large M2 drain or M3 drain, and the
overdrive current had to move those as well. `b` slewed at about 8 mV/ns, as if
it carried 60 fF.

The fix has three parts. M3C was widened from 4 um to 12 um and the PMOS
cascode bias was raised, which opens the window in which both cascodes are
saturated. A high-resistance poly resistor (rhigh) from `b` to a self-biased
replica of the first inverter holds `b` within a few tens of millivolts of the
inverter's own trip, so neither cascode leaves saturation for the steps that
matter. The bench's column source was made faster (see its own note). The
delay at tt fell to 5.6 ns with the same stand-in gain stage.
