# Loss-of-lock assertions missed by the model bench

The first forced-slip runs set the sticky loss_of_lock bit but never showed lock_lost in the bench's trace. lock_lost is combinational (run, locked and a flag), so it is high only from the falling edge on which the model raises a flag to the next rising edge, where locked clears and takes it low again. The bench reads the controls on the falling edge, after that rising edge, and so always read it low. The testbench top now registers lock_lost on the rising edge (lost_event), and the bench counts that bit. Counting the sticky bit alone would have shown at most one assertion per ramp.
