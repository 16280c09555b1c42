# lamp_loss, attempt 1: the stack at 0.3u/2u

Row: largest code error in the heating halves of a 2 Hz lamp with zero at each lamp-on edge,
against the charge since settle opened, at most 1 % of full scale at every corner (model with
block runs at the corner, ca_core extracted).

Circuit: the pseudo-resistor stack of ca_core with 0.3u/2u sg13_hv_pmos elements, tau 1.17 s at
fast_hot.

Result: 12.1 % of full scale at fast_hot. The DC path carried off that much of the held charge
over a 250 ms heating half, so the stack was lengthened (attempt 2) and a row on its current
(stack_current, tau of at least 12.5 s) was added.
