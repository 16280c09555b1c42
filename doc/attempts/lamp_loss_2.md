# lamp_loss, attempt 2: the stack at 0.3u/24u

Row: largest code error in the heating halves of a 2 Hz lamp with zero at each lamp-on edge,
against the charge since settle opened, at most 1 % of full scale at every corner (model with
block runs at the corner, ca_core extracted).

Circuit: the stack elements at 0.3u/24u with the 2u/0.35u well ladder, 32 fA at full swing and
tau 18.7 to 19.5 s at fast_hot (stack_current met at every corner).

Result: 1.17 % at fast_hot (3 LSB of 256), 0.78 % at typ and slow_cold, in the CI run of 0f21013.
The same 1.17 % came from a discharge table measured over the whole swing. The errors average
+2.4 LSB at low codes and +0.3 LSB near code 200 in the 0.6 pC range at fast_hot. The DC path's
share at the peak, estimated from tau, is 0.66 %.
