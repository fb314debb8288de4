# FSM outputs unknown at the start of co-simulation

In a co-simulation that held `rst_n` low from time 0, the FSM's outputs stayed
unknown (shown as 0 V) until the first clock edge. The Icarus shim sets every
input to 0 before the Verilog processes start, so a reset that is low from the
beginning gives no falling edge, and the asynchronous reset never fires. The
co-simulation include now ORs the bench's `rst_n` with a start pulse that is
high for the first nanosecond, which makes a falling edge. The reset values
appear about 1.2 ns into the run.
