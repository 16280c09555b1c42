# lamp_loss, attempt 3: the model with no DC path

Row: largest code error in the heating halves of a 2 Hz lamp with zero at each lamp-on edge,
against the charge since settle opened, at most 1 % of full scale at every corner (model with
block runs at the corner, ca_core extracted).

Run: the model of attempt 2 at fast_hot with its discharge table set to zero and every other table
unchanged (a scratch run on 4c90e33).

Result: still 1.17 %. The error is the converter's untrimmed offset (the rest output 2.4 mV below
vbase after settle opens, plus the comparator's trip delay of 2.7 mV at the ramp's slope) falling
with its gain error of about -1 % towards high codes, with 0.29 LSB rms of noise on each sample
and the floor of the ideal code. No DC path can meet the row. Taking one clock off every code,
worked out from the codes of attempt 2 and not simulated, moves the errors from -2..+3 to
-3..+2 LSB and still misses. Meeting it needs the offset and the gain error corrected in the
conversion, which the specification does not provide, so the row stands out of reach and
lamp_dc_loss judges the DC path.
