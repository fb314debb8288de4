# Trim DAC last step short at ff_hot

At code 63 no current flowed into the dump node, so it fell to about 0.06 V,
and the off dump switches leaked. The 62 to 63 step came out 12.5 nA short at
ff_hot. Two keep-alive units into the dump node hold it up, and the step error
fell to 0.36 nA.
