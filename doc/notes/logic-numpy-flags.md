# Logic bench stopped by numpy flags

A run of the logic bench at tt (`benches/logic.py`, model fitted at tt) stopped in its first cycles with a TypeError from cocotb: the flags vector was written as a numpy integer, which the simulator's bus refuses. The fit had started to hand over some tables (ring frequencies and trim factors) as numpy scalars, so comparisons in the model gave numpy booleans and the bench's bit packing gave a numpy integer.

The parameters now store every number as a plain Python int or float when they are built, and the model returns its flags as bool and its voltages and frequencies as float, whatever the tables hold. The benches pickle the parameter set that the fit built, so the simulator reads plain numbers too.
