Design review findings
======================

Findings of the review of the plan, with the fix taken and what covers each one. R1 to R6 come
from the first review of the plan. C1 to C4 come from a second reading of the plan and the
specification. D1 to D7 come from the review of the first cut and V1 to V6 from the review of the
revised DC path. A1 to A8 come from the review of the built channel, and L1 to L5 and S1 to S6 from the review of
the application and of the plan's slow range, and B1 from a run of the long-term rest at 85 C. Every named bench, row,
test and make target exists in this tree. Figures are from schematic simulations unless they name
the extracted core.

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
     - Bench ``ota_open_loop`` with rows ``ota_gain_mid``, ``ota_gain_low_end`` and
       ``ota_gain_high_end``; rows ``gain_ratio``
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
       prints ``zero_high`` for vout 5 mV above vbase; row ``logic_bench``.
   * - R3
     - A stack of a fixed current scale carries 2.53 pA at full swing at slow_cold, and 1.85 TOhm
       at fast_hot turns 10 fA of leakage into 18.5 mV of baseline.
     - Breaks droop and baseline
     - Stack targets restated: at most 1.8 pA at full swing, at most 100 mV per element, at most
       5 fA into in at fast_hot.
     - Rows ``droop_low_range``, ``droop_high_range``, ``element_static``, ``baseline``,
       ``baseline_mismatch``
   * - R4
     - At fast_hot with bcs capacitors code 255 needs vout = 0.20 V, where the output cascode is
       in triode.
     - Breaks conversion at fast_hot
     - vbase raised from 0.70 to 0.80 V, so vout spans 0.30 to 0.80 V.
     - Rows ``convert_corners``, ``ota_gain_low_end`` and ``ota_gain_high_end``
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
     - The wells hang on a driven well ladder (D2), and every well has its isolbox diode,
       attached from charge_amp because the drawn cell cannot hold one.
     - ``make leak`` (current into in by source); rows ``baseline``, ``droop_low_range``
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
     - The trip error is measured at six sample levels at the real ramp slope (D5, D6), and the
       model takes it in.
     - Bench ``comp_trip`` with row ``comp_trip_span``
   * - C4
     - Two ripple phases 90 degrees apart can both read a 1 LSB shift when the largest shift is
       2 LSB.
     - Hides a supply-ripple miss
     - Eight phases 45 degrees apart, and the largest shift is printed.
     - Bench ``ripple``, row ``supply_ripple``

   * - D1
     - The thin-oxide NMOS input pair tunnels 0.56 / 0.22 / 1.77 pA (typ / slow_cold / fast_hot)
       into in, against at least 188 GOhm of DC path for the droop limit.
     - Breaks baseline, droop, gain ratio, phase margin and ripple at the corners
     - Input pair in thick oxide (sg13_hv_nmos 128u/1u), which the kit models with no gate
       current. The tail grew to 4.5 uA to win back the gain of its larger slope factor.
     - ``make leak`` prints ``ota_gate_fa``; rows ``baseline``, ``droop_low_range``,
       ``gain_ratio``, ``ota_gain_mid``
   * - D2
     - Each element's n-well on its middle node leaks 0.85 pA at fast_hot into the stack.
     - Breaks baseline at fast_hot
     - A well ladder of six short thin-oxide elements from out to vbase holds every stack well
       at the matching middle node, so well leakage comes from out and vbase.
     - ``make leak``; row ``element_static``
   * - D3
     - The open settle switch's thin-oxide gate overlap tunnels about 16 fA into in.
     - Breaks baseline at slow_cold
     - Settle T: a thick-oxide PMOS on in, its inner node held at vbase while open.
     - ``make leak`` prints ``tee_gate_fa`` and ``tee_ch_fa``; rows ``settle_power_up``,
       ``settle_range``
   * - D4
     - ngspice's default gmin and abstol read pA and negative element voltages on the stack, and
       seven benches reached their operating point only through the transient fallback.
     - Hides or invents failures
     - ``gmin=1e-18 abstol=1e-16`` in the configuration. Transient benches start from a ramped
       supply. Small-signal benches put ground on vbase and count a figure only when the operating
       point came from DC analysis. ``noise`` and ``stability`` converge at every corner with
       the extracted core. The OTA's gain bench leaves the stack out of its loop and folds in a
       bound on the core's DC conductance, because with the stack in the loop no operating point
       was found at slow_cold away from the rest level (failure log).
     - signoff's notes; ``akepyr_meas.post confirm``
   * - D5
     - Gate tunnelling of the comparator's PMOS pair spreads the trip error by 3.6 mV at typ and
       14.9 mV at fast_hot.
     - Breaks INL at fast_hot
     - Stage 1 is a source follower on each of X and Y at a fixed current, so both gates tunnel
       alike; the comparison happens in a second-stage NMOS pair.
     - Row ``comp_trip_span`` at every corner
   * - D6
     - The trip level moves with the code by about 0.23 V.
     - Hides INL
     - Trip error measured at six levels at every corner.
     - Bench ``comp_trip``; rows ``inl`` and ``model_agreement``
   * - D7
     - At the corners the ripple shift was rest-point drift.
     - Hides the ripple figure
     - The ripple bench repeats the unrippled step after the rippled frames and prints
       ``drift_lsb`` beside ``code_shift_lsb``.
     - Row ``supply_ripple``; tests in ``tests/test_ripple_drift.py``
   * - V1
     - A settle T whose in-side device is parked at Vgs = 0 forms a second DC path.
     - Breaks baseline_mismatch
     - The in-side device is thick oxide with its gate at vdda when open (0.3u/8u). Its
       conductance is 0.021 of the stack's at typ and 0.056 at fast_hot, where it sits at the
       PSP cards' 1e-15 S channel floor.
     - ``make leak`` prints ``tee_stack_g_ratio``; row ``baseline_mismatch``
   * - V2
     - The same parked device adds channel noise at the virtual ground.
     - Puts noise at risk
     - As V1.
     - Rows ``noise`` and ``noise_stretch``
   * - V3
     - The comparator's offset budget and its tunnelling spread ruled each other out.
     - Breaks the error budget
     - Offset sigma up to 2.5 mV allowed; with the follower stage the spread no longer depends on
       the pair's area.
     - Rows ``comp_trip_span``, ``convert_mismatch``
   * - V4
     - With stack wells that do not follow, a step lands on the out-end element for milliseconds.
     - A target that fails by construction
     - The element voltage is judged statically, 3000 s after a full-swing step with the core
       between ideal sources; the bench prints the value 10 us after the step too. Bypass
       capacitors across the elements were tried and made the droop worse (failure log).
     - Row ``element_static``; bench ``element_static`` prints ``elem_10us_mv``
   * - V5
     - Thick-oxide devices depart from the specification's sg13_lv devices.
     - Departure
     - The OTA's input pair and the settle T's in-side device, as planned, and also the twelve
       stack devices: a thin-oxide stack long enough for the droop limit left no operating point
       that ngspice could find (failure log). Stated in the README.
     - README
   * - V6
     - With one n-well on vbase the out-end element sees 0.31 to 0.45 V at full swing.
     - Departs from the element limit
     - Wells on the driven ladder (D2).
     - Row ``element_static``
   * - A1
     - A lamp-modulated detector signal is bipolar. C_F is cleared only by settle, and the stack
       pulls the mean output to vbase, so with a 2 Hz lamp the codes run 0 to 170, 0 to 85 or
       all 0, depending on the lamp phase at which settle opened and on the temperature.
     - Breaks the function in an NDIR sensor
     - A ``zero`` input of ``akepyr_ctrl``, synchronised like range, holds settle for the rest of
       its frame and the next one, with valid low for the spoilt conversions. The host raises it
       at each lamp-on edge.
     - ``ctrl_bench`` (row ``logic_bench``), ``ctrl_reset`` (row ``logic_reset``), the directed
       test in ``tests/rtl``, the ``flow`` rows, ``settle`` (row ``settle_zero``) and ``lamp``
       (row ``lamp_loss``)
   * - A2
     - The DC path's time constant spans 1.2 s at fast_hot to hours at slow_cold, so a 250 ms
       half-period loses about 10 % of its charge at fast_hot, while the 1 ms droop row is met.
     - Costs the application's gain accuracy
     - Stack devices 0.3u/24u instead of 0.3u/2u, with a stronger well ladder (2u/0.35u): the
       stack carries at most 48 fA at full swing (tau at least 12.5 s) at every corner. The
       datasheet gives tau and the DC input capacity per corner.
     - ``element_static`` (row ``stack_current``), the model bench's lamp runs (row ``lamp_loss``)
   * - A3
     - With the detector returned to vssa, vbase reaches vout with the noise gain (16.2 in the
       0.6 pC range), so 0.11 mV on vbase is 1 LSB. The benches drive vbase from an ideal source.
     - Hides a ripple and noise path of a real chip
     - The benches keep the specification's detector to ground. The datasheet recommends the
       return to vbase and states vbase's noise and ripple requirement for both returns.
     - ``make vbase`` (outside CI), datasheet application section
   * - A4
     - The comparator's 1u/3u followers gave about 1.8 mV of offset sigma at X and the ramp's
       0.3u/30u mirror units about 1.3 % of I_RAMP, so the 90 % step met 5 % at about 2.9 sigma
       and the mismatch run tried mid-scale only.
     - Costs production margin on ``convert_mismatch``
     - Followers 5u/4u at 80 nA, larger stage-2 pair and mirror (0.77 mV sigma at X on 30
       samples); ramp mirror units 2u/30u, 2u/120u and 3u/60u (0.44 % on 30 samples). The
       mismatch run adds a 90 % step in each range.
     - Rows ``comp_offset_sigma``, ``ramp_current_mismatch`` and ``convert_full_scale_mismatch``;
       ``comp_trip_span``, ``ramp_current``
   * - A5
     - The plan's target for the open T (at most 0.05 of the stack's conductance) was aimed at a
       shunt from in to vbase, which only adds G_T / G_stack times the OTA offset to the rest
       output once the stack has settled.
     - A target that protects nothing
     - Target removed. The leakage bench reads every corner (the core rests 500 s between
       sources), and the datasheet gives the long-term baseline per corner.
     - ``make leak``; datasheet table of the DC path
   * - A6
     - The baseline row reads the output 30 to 50 us after settle opens, so it measures what the
       settle T leaves and cannot see leakage, which acts over the DC path's time constant.
     - A figure narrower than its name
     - The datasheet says what the row measures and gives the long-term rest output (the DC
       operating point of the noise bench) beside it.
     - Datasheet
   * - A7
     - ``make check`` took 275 CPU minutes, more than a 2-core machine runs in CI's 120 minutes.
     - Stops every landing on a small machine
     - Tolerances set per deck from an error bound with a recorded comparison at 1e-16
       (``doc/tolerances.md``), the phase margin from an AC loop gain at the rest point, and the
       logic's clock from an event source in the whole-channel decks, whose 2 ns analog edges
       had cost about 85 % of a conversion's CPU time.
     - The CPU time of ``make check`` stated in the README, from the CI run
   * - A8
     - The range synchroniser reset to 0, so a power-up in the 2.4 pC range was taken for a
       change of range and the first valid code came a frame late.
     - Misstates power-up in the 2.4 pC range
     - The synchroniser takes the pin's level after reset without flagging a change.
     - Row ``settle_power_up`` (power-up in each range); ``ctrl_bench`` and
       ``tests/rtl/ctrl_directed_tb.sv`` power up in both ranges
   * - L1
     - ``lamp_loss`` compares raw codes with the ideal code, so it carries the converter's
       untrimmed offset and gain error (1.17 % at fast_hot with or without the DC path) and cannot
       judge the DC path.
     - A figure that measures the wrong thing
     - ``lamp_loss`` stays printed and unmet, with its three attempts as ``out_of_reach``
       (``doc/attempts/``). ``lamp_dc_loss`` judges the DC path on the sampled charge of one run
       with and without the model's DC path.
     - Rows ``lamp_loss`` and ``lamp_dc_loss`` (model bench)
   * - L2
     - The datasheet gave the lamp's figures at 2 Hz only, and a 1 Hz lamp loses more to the DC
       path while a 4 Hz lamp loses more while zero holds settle.
     - Misstates the application at the ends of its lamp range
     - The model bench runs lamps at 1, 2 and 4 Hz and in the slow range at 2 Hz and prints the DC
       path's loss and the zero loss of each, which the datasheet's application section lists per
       corner.
     - Model bench figures ``dc_loss_*`` and ``zero_loss_*``; datasheet application section
   * - L3
     - ``make check`` had 10 of its 100 CPU minutes left before the slow range.
     - Blocks the next modes and views
     - Savings before additions (S5).
     - The CPU time of ``make check`` stated in the README, from the CI run
   * - L4
     - The servo decks that ``ota_open_loop`` replaced were still in the tree.
     - Dead code
     - Removed, with their entries in the crossing configuration.
     - None needed
   * - L5
     - ``make plots`` imported matplotlib, which nothing installed.
     - A make target that cannot run
     - The ``plots`` target installs matplotlib before it draws (it already did when this row was
       written).
     - ``make plots``
   * - S1
     - Switching diode units onto ramp_gen's gate node for the slow range changes that node's gate
       tunnelling with the mode, and switching output units off lowers the 8-bit ramp current.
     - Breaks ``ramp_slow_ratio`` or ``ramp_current``
     - Four quarter output units, all biased in both ranges, three steered to a matched dump in
       the slow range, so the gate node does not change with the mode.
     - Rows ``ramp_slow_ratio``, ``ramp_slow_ratio_mismatch`` and ``ramp_current``
   * - S2
     - The comparator's trip error grows with the time the sample waits, so the slow slope could
       spread it past 2 LSB of the slow range at fast_hot.
     - Breaks ``slow_inl`` at fast_hot
     - ``comp_trip`` runs at both slopes, and the spread at the slow slope has its own row.
     - Rows ``comp_trip_span_slow`` and ``slow_inl``
   * - S3
     - One seeded noisy draw of the model misses a 2 LSB agreement at 10 bits by chance.
     - Makes ``slow_model_agreement`` fail by chance
     - In the slow range the model's INL and its agreement code are taken with its noise off, and
       the per-sample noise is printed in LSB beside them.
     - Rows ``slow_inl`` and ``slow_model_agreement``
   * - S4
     - Taken from codes, the DC path's loss rounds up by up to one LSB and would fail a core that
       meets ``stack_current``.
     - Two rows that contradict each other
     - ``lamp_dc_loss`` is taken from the sampled charge before quantisation.
     - Rows ``lamp_dc_loss`` and ``stack_current``
   * - S5
     - Slow conversions from power-up cost about 5 ms of whole-channel transient each.
     - Breaks the CPU budget
     - One slow deck a corner with two transients, the change back to the 8-bit range in the logic
       bench, the lamp's block runs shared with the model bench, and the gain and baseline decks'
       tolerances from an error bound with a recorded comparison (``doc/tolerances.md``).
     - ``benches/slow.sp``, run by the model bench at each corner (rows ``slow_convert_mid`` and
       ``slow_mode_change``); the CPU time of ``make check`` in the README
   * - S6
     - A quarter output unit of a plain split carries the ratio's mismatch alone, about 0.8 %.
     - A row that fails by construction
     - The ratio's mismatch is its own row, and the quarter units have more area.
     - Row ``ramp_slow_ratio_mismatch``
   * - B1
     - With slow devices at 85 C the wells sag below the stack, and the long-term rest sits 146 mV high.
     - Breaks the baseline at ss, 1.08 V, 85 C
     - A wider ladder, driven with the stack from dc_buf.
     - Row ``rest_settled``
