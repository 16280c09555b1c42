Design review findings
======================

Findings of the review of the plan, with the fix taken and what covers each one. R1 to R6 come
from the first review of the plan. C1 to C4 come from a second reading of the plan and the
specification. Every named bench, row and test exists in this tree. Figures are from schematic
simulations.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A 1.2 MOhm tap divider for the stack's gate bias loads the folded-cascode output. The OTA
       gain falls to about 69, the gain ratio to 3.34, and a 90 % step reads 180 instead of 230.
     - Breaks gain ratio and conversion
     - No divider. The stack is six self-biased symmetric PMOS elements. The OTA gain is held
       with its real load over the output window.
     - Bench ``ota_gain`` with rows ``ota_gain_mid`` and ``ota_gain_ends``; rows ``gain_ratio``
       and ``gain_ratio_mismatch``
   * - R2
     - Zero input with vout a few mV above vbase puts X below Y when the ramp starts. comp is high
       from the start, never rises, and an edge rule returns 255. A trip at n = 254 lands after
       the code was published.
     - Breaks function near zero
     - comp is read as a level through the synchroniser. High from the start gives 0, never high
       gives 255. The capture window runs two clocks late and the code is published early in the
       next frame.
     - ``tests/rtl/ctrl_directed_tb.sv`` (codes 0, 1, 128, 254, 255 and no trip); ``comp_trip``
       prints ``zero_high`` for vout 5 mV above vbase. The logic bench around the model is not
       built yet (pending).
   * - R3
     - A stack of a fixed current scale carries 2.53 pA at full swing at slow_cold, and 1.85 TOhm
       at fast_hot turns 10 fA of leakage into 18.5 mV of baseline.
     - Breaks droop and baseline
     - Stack targets restated: at most 1.8 pA at full swing, at most 100 mV per element, at most
       5 fA into in at fast_hot.
     - Rows ``droop_low_range``, ``droop_high_range`` (``droop`` also prints
       ``element_max_mv``), ``baseline``, ``baseline_mismatch``
   * - R4
     - At fast_hot with bcs capacitors code 255 needs vout = 0.20 V, where the output cascode is
       in triode.
     - Breaks conversion at fast_hot
     - vbase raised from 0.70 to 0.80 V, so vout spans 0.30 to 0.80 V.
     - Rows ``convert_corners`` and ``ota_gain_ends``
   * - R5
     - The error budget summed to -6.3 / +5.9 % of full scale at the 90 % step.
     - Breaks ``convert_typ``
     - Mirror ratio within 1.5 %, baseline within 6 mV, loop gain at least 72 dB.
     - Rows ``convert_typ``, ``convert_corners``, ``convert_mismatch``; ``ramp`` prints
       ``iramp_na``
   * - R6
     - No fast settle: after power-up the stack alone needs about 30 s at typ to move 14 pC, and
       a change of range multiplies the rest offset by 4 for seconds.
     - Breaks start-up and range change
     - A PMOS settle switch across C_F, closed by the logic while reset and for two frames after
       it, and after a change of range for the rest of that frame and two more.
     - Bench ``settle`` with rows ``settle_power_up`` and ``settle_range``;
       ``ctrl_directed_tb.sv``
   * - C1
     - Each stack element's n-well sits on its middle node and leaks to substrate, which no
       four-terminal PMOS model includes. At slow_cold 1.7 aA per well through a 10 POhm stack
       moves vout by 50 mV, and well capacitance upsets the step division.
     - Breaks baseline and element voltage
     - Still open. The kit's isolbox diode gives about 4.2 fA per well at typ and 8.65 pA at
       fast_hot, more than an element carries there, and ngspice's gmin across its junctions
       adds 3.2 pA in simulation. The well diodes are out of the schematic until the stack wells
       are reworked.
     - Listed in ``signoff/pending``
   * - C2
     - A range change after the sample gives a valid code read on the wrong scale, and the settle
       frames give valid codes near 0.
     - Wrong readings with valid high
     - valid is low for a conversion sampled with settle high or whose range changed before it was
       published.
     - ``ctrl_directed_tb.sv``; ``settle`` counts only valid codes
   * - C3
     - The comparator's common mode follows the code (X from 0.25 to about 0.45 V), so offset and
       delay can bend the transfer by more than 1 LSB while the model assumes one offset.
     - Hides INL in the model
     - The trip error is measured at six sample levels at the real ramp slope. It spans 3.6 mV at
       typ, from gate tunnelling of the PMOS pair. The model is not built yet.
     - Bench ``comp_trip`` with row ``comp_trip_span``
   * - C4
     - Two ripple phases 90 degrees apart can both read a 1 LSB shift when the largest shift is
       2 LSB.
     - Hides a supply-ripple miss
     - Eight phases 45 degrees apart, and the largest shift is printed.
     - Bench ``ripple``, row ``supply_ripple``
