# Trim DAC reference copied 8 % high at ff_hot

The NMOS copy that feeds the PMOS reference had its drain on `vbpc`, which
moves from 0.26 V at ss_cold to 0.65 V at ff_hot, against the input diode's
0.32 to 0.41 V. Even at L of 4 um the copy was 4.5 % low at ss_cold and 8 %
high at ff_hot, and `ibn` with it (operating points, schematic). The input
mirror is now a self-biased cascode whose drop puts both bottom devices at the
same drain voltage. With 8 um cascodes, `ibn` is 1.99, 2.02 and 2.07 uA at
ss_cold, tt and ff_hot.
