# Converge bench could not reach code 62 at ss_cold

At ss_cold the converge bench settled on code 49 instead of 62. The channel's
systematic offset there is about -3 uA, so moving the needed code to 62 took an
injection of -3.8 uA, and the bench made it as a source of 2 uA plus the wanted
current against a fixed 2 uA sink. The source's reference would have had to go
negative, which a PMOS mirror cannot deliver. The source and sink are now both
offset by 5 uA, which covers -5 to +9 uA of injection. The bench then settled
on codes 1 and 62 at ss_cold with residuals of 1.8 and 1.9 nA (schematic).
