# Akepyr datasheet

Akepyr is one pyroelectric detector channel for an NDIR gas sensor, in IHP SG13G2. A charge
amplifier integrates the detector's charge on a MIM feedback bank of 0.6 pC or 2.4 pC full scale,
and a single-slope converter turns the amplifier output into a code from a 320 kHz clock: 8 bits
once per millisecond, or 10 bits at 294 S/s in the slow range. Offset and gain are untrimmed; the channel has no trim. The block diagram
and the design are in the README.

The analog blocks use 1.2 V sg13_lv devices, except on the input node: the OTA's input pair, the
settle switch's device on `in` and the pseudo-resistor stack are the kit's thick-oxide devices,
because a thin-oxide gate or channel there passes more current than the DC path can carry within
the baseline limit. The channel still runs from the 1.2 V supply.

## Pins

| pin | direction | function |
|---|---|---|
| `vdda` | supply | analog supply, 1.08 to 1.32 V |
| `vssa` | supply | analog ground |
| `vddd` | supply | logic supply, the level of `clk`, `range`, `zero`, `slow`, `rst_n` and the outputs |
| `in` | in | detector input, the amplifier's summing node |
| `vbase` | in | baseline level, 0.8 V |
| `vrst` | in | ramp and comparator reset level, 0.25 V |
| `iref` | in | reference current, 0.5 uA into the pin |
| `clk` | in | 320 kHz conversion clock |
| `rst_n` | in | asynchronous reset, active low |
| `range` | in | 0 selects 0.6 pC full scale, 1 selects 2.4 pC |
| `zero` | in | clears C_F: while it is seen high and through the next frame, settle is closed |
| `slow` | in | 0 selects 8-bit conversion at 1 kS/s, 1 selects 10-bit conversion at 294 S/s, from the next frame |
| `code[9:0]` | out | code of the last conversion; code[9:8] are low in the 8-bit range |
| `valid` | out | the code belongs to a clean conversion |
| `vout` | out | amplifier output, for test |

## Operating conditions

| quantity | value |
|---|---|
| analog supply `vdda` | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| detector | current source with 20 pF from `in` to ground |
| source impedance of `vbase`, `vrst` and `range` | 1 kOhm |
| corners simulated | typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives), fast_hot (ff, 1.32 V, 85 C, bcs passives) |

## Conversion

A frame is 320 clocks (1 ms) in the 8-bit range and 1088 clocks (3.4 ms) in the slow range. The
output code is Q / (Q_FS / 2^N), clipped to 0 to 2^N - 1, with N = 8 or 10 and Q the charge that
reached `in` since settle last opened (see Reading the channel), less what the DC path has carried
off. Both modes have the same full scale in either charge range.

| clocks | phase |
|---|---|
| 0 to 60 | ramp and comparator inputs held at `vrst`; the sampling plate follows `vout` |
| 61 | the sample is taken as az falls |
| 62 to 63 | the plate moves to `vbase`, so the comparator input steps by the sample |
| 64 to 319 (64 to 1087 in the slow range) | the ramp runs; the code is the number of clocks before the comparator trips |
| 2 of the next frame | `code` and `valid` are published |

In the slow range the ramp runs for 1024 clocks at a quarter of the slope, because ramp_gen
steers three of its four output units away from the ramp capacitor. The logic reads `slow` through
a synchroniser, like `range` and `zero`, and a change takes effect at the next frame boundary: the
internal `ramp_slow` line switches one clock into the reset phase, 63 clocks before the ramp starts,
and the conversion of the frame in which the change was seen is published with `valid` low.

A negative charge reads 0 once it outweighs the untrimmed offset (below), and a charge beyond full
scale reads 255 (1023 in the slow range). `valid` is low for a conversion sampled while the settle
switch was closed (during reset and the two frames after it, from a change of `range` to the end of
the frame after next, and from `zero` to the end of the next frame), for one whose range changed
before it was published, for the one in whose frame a change of `slow` was seen, and for one whose
sample `zero` reached at clock 60 or 61, just before the plate leaves `vout`. The untrimmed offset
is the rest output against vbase and the comparator's trip error (its delay at the ramp's slope, a
few mV), both in the model table below.

## Specification

Each row is the specification's, with the limit as locked and the figure at each corner. The
source column says whether a figure comes from the real-number model, from transistors
(ca_core as drawn and extracted with its capacitance, every other block as a schematic with
estimated wire loads, the logic in ngspice's d_cosim) or from the logic alone. Noise is an
estimate from ngspice's .noise at the operating point: ngspice has no periodic noise analysis
and its devices are silent in transient. "no value" means the bench found no figure. A row
without a figure, or with a figure outside its limit (`lamp_loss` at fast_hot in this run), is
listed with its reason in `signoff/pending`.

<!-- rows table, generated by scripts/datasheet_table.py; do not edit by hand -->

Figures from the run of `.ci/run` on a clean clone of fa4813d (2026-12-25, ca_core extracted).

| row | limit | slow_cold | typ | fast_hot | source |
|---|---|---|---|---|---|
| Gain ratio between the 0.6 pC and 2.4 pC ranges (extracted core) | 3.88 to 4.12 | 3.989 | 3.989 | 3.988 | extracted ca_core, other blocks schematic |
| Gain ratio between ranges in mismatch (extracted core) | 3.88 to 4.12 |  | 3.987 to 3.991 (16 samples) |  | extracted ca_core, other blocks schematic |
| Output noise 1 Hz to 10 kHz, 0.6 pC range (extracted core, .noise estimate) | at most 0.6 mV | 0.1557 | 0.1865 | 0.2165 | extracted ca_core, other blocks schematic, .noise estimate |
| Output noise 1 Hz to 10 kHz, 0.6 pC range, stretch | at most 0.4 mV | 0.1557 | 0.1865 | 0.2165 | extracted ca_core, other blocks schematic, .noise estimate |
| Droop in 1 ms after a full-scale step, 0.6 pC range (extracted core) | at most 0.4 % | -0.0011 | 0.000779 | 0.03755 | extracted ca_core, other blocks schematic |
| Droop in 1 ms after a full-scale step, 2.4 pC range (extracted core) | at most 0.4 % | -0.0002681 | 0.0001775 | 0.009342 | extracted ca_core, other blocks schematic |
| Output baseline with no input, against its 27 C typical value (extracted core) | -50 to 50 mV | 0.472 / 1.245 | 0 | -1.57 / -1.181 | extracted ca_core, other blocks schematic |
| Output baseline with no input in mismatch, against the typical value (extracted core) | -50 to 50 mV |  | -1.729 to 1.669 (16 samples) |  | extracted ca_core, other blocks schematic |
| Charge-amplifier loop phase margin, 0.6 pC range | at least 55 deg | 83.07 / 77.95 | 82.14 / 76.71 | 80.59 / 75.04 | extracted ca_core, other blocks schematic |
| Charge-amplifier loop phase margin, 2.4 pC range | at least 55 deg | 77.24 / 75.04 | 76.35 / 74.08 | 75.01 / 72.91 | extracted ca_core, other blocks schematic |
| Worst code error of three steps in each range, each from rest, as % of full scale (transistors) | at most 5 % |  | 0.9375 |  | transistors (extracted ca_core, other blocks schematic), logic in d_cosim |
| Worst code error of one mid-scale step in each range, as % of full scale (transistors) | at most 5 % | 0.3906 | 0.3906 | 0.3906 | transistors (extracted ca_core, other blocks schematic), logic in d_cosim |
| Worst code error of one mid-scale step in each range in mismatch, as % of full scale (transistors) | at most 5 % |  | 0 to 2.734 (6 samples) |  | transistors (extracted ca_core, other blocks schematic), logic in d_cosim |
| Mid-scale code shift under 10 mV peak-to-peak 320 kHz ripple on vdda (transistors) | at most 1 LSB | 0 | 0 | 0 | transistors (extracted ca_core, other blocks schematic), logic in d_cosim |
| Analog supply power over a conversion frame at 1.2 V and 27 C, reference current included (transistors) | at most 40 uW |  | 12.53 |  | transistors (extracted ca_core, other blocks schematic), logic in d_cosim |
| INL over all 256 codes in both ranges after an endpoint fit (model) | at most 1 LSB | 0.205 | 0.237 | 0.272 | model, from block runs at the corner |
| INL over all 256 codes in both ranges after an endpoint fit (model), stretch | at most 0.5 LSB | 0.205 | 0.237 | 0.272 | model, from block runs at the corner |
| Model against transistors on the code of a mid-scale input | at most 2 LSB | 0 | 0 | 1 | model, from block runs at the corner |
| Failures of the self-checking logic bench around the model | at most 0 |  | 0 |  | logic in Verilator around the model |
| Unknown outputs after reset in Icarus | at most 0 |  | 0 |  | logic in Icarus |
| Routing violations of the conversion logic in the kit's OpenROAD flow | at most 0 |  | 0 |  | routed logic, OpenSTA at the flow's slow and fast corners |
| Worst setup or hold slack at the slow corner with a 5% derate | at least 0 ns |  | 0.2645 |  | routed logic, OpenSTA at the flow's slow and fast corners |
| Worst setup or hold slack at the fast corner with a 5% derate | at least 0 ns |  | 0.1109 |  | routed logic, OpenSTA at the flow's slow and fast corners |
| Output rest with no input once the DC path has settled, against its 27 C typical value, each process corner at -40, 27 and 85 C (extracted core, DC operating point) | -50 to 50 mV | 4.26 / 3.903 / 21.21 | 0.972 / 0 / -1.498 | -2.435 / -3.417 / -10.4 | extracted ca_core, other blocks schematic, DC operating point |
| Largest code error in the heating halves of a 2 Hz lamp with zero at each lamp-on edge, against the charge since settle opened, % of full scale (model with block runs at the corner) | at most 1 % | 0.7812 | 0.7812 | 1.172 | model, from block runs at the corner |
| Largest charge carried off by the DC path by a sample in the heating halves of a 2 Hz lamp, before quantisation, % of full scale (model with block runs at the corner) | at most 1 % | 0 | 0.0051 | 0.7856 | model, from block runs at the corner |
| INL over all 1024 codes of the slow range in both ranges after an endpoint fit, noise off (model) | at most 1 LSB | 0.196 | 0.26 | 0.515 | model, from block runs at the corner |
| Model, noise off, against transistors on the slow-range code of a mid-scale input (10-bit LSB) | at most 2 LSB | 0 | 1 | 1 | model, noise off, against transistors |
| Worst slow-range code error of a mid-scale charge in each range, as % of full scale (transistors) | at most 2 % | 0.4883 | 0.5859 | 0.293 | transistors (extracted ca_core, other blocks schematic), logic in d_cosim, run by the model bench |
| Frames after slow rises, from the frame that sees it, until the code holds within 1 LSB with valid high (transistors) | at most 2 frames | 1 | 1 | 1 | transistors (extracted ca_core, other blocks schematic), logic in d_cosim, run by the model bench |
| Frames from power-up until the code holds within 1 LSB with valid high (transistors) | at most 2 frames | 2 | 2 | 2 | transistors (extracted ca_core, other blocks schematic), logic in d_cosim |
| Frames after a change of range until the code holds within 1 LSB with valid high (transistors) | at most 3 frames | 3 | 3 | 3 | transistors (extracted ca_core, other blocks schematic), logic in d_cosim |
| Frames after zero is raised until the code of rest holds within 1 LSB with valid high (transistors) | at most 2 frames | 2 | 2 | 2 | transistors (extracted ca_core, other blocks schematic), logic in d_cosim |
| Worst code error of a 90 % step in each range in mismatch, as % of full scale (transistors) | at most 5 % |  | 0.5469 to 4.453 (6 samples) |  | transistors (extracted ca_core, other blocks schematic), logic in d_cosim |
| OTA open-loop gain at vout 0.55 V with its real load (schematic) | at least 72 dB | 75.39 | 75.02 | 74.15 | schematic OTA, the core's capacitors and the DC conductance on out |
| OTA open-loop gain at vout 0.30 V with its real load (schematic) | at least 66 dB | 73.84 | 73.17 | 68.15 | schematic OTA, the core's capacitors and the DC conductance on out |
| OTA open-loop gain at vout 0.80 V with its real load (schematic) | at least 66 dB | 74.89 | 76.12 | 75.75 | schematic OTA, the core's capacitors and the DC conductance on out |
| Largest stack element voltage at full swing once the well ladder has settled (extracted core) | at most 100 mV | 71.95 | 73.89 | 84.44 | extracted ca_core, other blocks schematic |
| Stack current at full swing once the well ladder has settled, 0.6 pC range, tau of at least 12.5 s (extracted core) | at most 0.048 pA | 2.562e-05 | 0.0002724 | 0.03112 | extracted ca_core, other blocks schematic |
| Ramp current within 1.5 % of 8.82e-3 of the 0.5 uA reference (schematic) | 4.344 to 4.476 nA | 4.435 | 4.427 | 4.389 | schematic |
| Ramp current in the 8-bit range over the slow range, 4.00 within 1 % (schematic) | 3.96 to 4.04 | 4 | 4 | 3.999 | schematic |
| Ramp source output resistance over 0.25 to 0.80 V (schematic) | at least 50 GOhm | 2.895e+04 | 1774 | 111.2 | schematic |
| Ramp reset switch off current with the ramp at 0.75 V (schematic) | at most 20 pA | 0.00411 | 0.03177 | 0.5278 | schematic |
| Spread of the comparator trip error over sample levels 0.02 to 0.45 V at the ramp's slope, 1 LSB (schematic) | at most 1.77 mV | 0.526 | 0.5843 | 0.848 | schematic |
| Spread of the comparator trip error over sample levels 0.02 to 0.45 V at the slow range's slope, 2 LSB of that range (schematic) | at most 0.9 mV | 0.2018 | 0.253 | 0.7046 | schematic |
| comp already high at the ramp start with vout 5 mV above vbase (schematic) | at least 1 | 1 | 1 | 1 | schematic |
| Sigma of the comparator trip error at mid level in mismatch, referred to X, 1.5 LSB (schematic) | at most 1.2 mV |  | sigma 0.8539 (30 samples) |  | schematic, mismatch at typ |
| Sigma over mean of the ramp current in mismatch (schematic) | at most 0.006 |  | sigma/mean 0.004041 (30 samples) |  | schematic, mismatch at typ |
| Sigma over mean of the ramp current ratio between the 8-bit and the slow range in mismatch (schematic) | at most 0.005 |  | sigma/mean 0.003099 (30 samples) |  | schematic, mismatch at typ |

<!-- end of generated table -->

The drawn core is judged on its own too (`signoff/ca_core.toml`, same run): DRC and LVS clean,
and the bank's capacitance ratio on the extracted netlist 3.984 / 3.958 / 4.025 at typ /
slow_cold / fast_hot.

## Design

### Charge-domain comparison

The comparison is made in the charge domain. At the end of each reset phase the amplifier output
is sampled on C_S, the plate S is then moved to vbase, and the sample appears on X as a step of
about 0.45 (vbase - vout). The ramp reaches Y through C_R, an equal capacitor with an equal load,
so the comparator trips when the ramp has risen by vbase - vout while both of its inputs start
from the same reset level. C_F, C_S, C_R and C_RAMP are all the same 14.8 x 14.8 um cap_cmim unit,
so the converter gain rests on unit ratios, the ramp current's mirror ratio and the clock, and
the MIM corner (0.9 to 1.1 of nominal) cancels. The comparator's first stage is a source follower
on each of X and Y at its own fixed current (5u/4u at 80 nA), so both gates tunnel alike during
the ramp, and the comparison is made by an NMOS pair behind them. Each follower's drain sits on a
PMOS cascode whose gate is a level shift below the follower's source, so the drain follows the
gate and the follower's gate-drain voltage, and with it the gate's tunnelling, does not change with
the level. With both drains on one fixed node, the ramping gate's tunnelling changed with the
level, and over the slow range's 3.3 ms that spread the trip error by 3.8 mV at fast_hot.

### The input node and its DC path

The amplifier input `in` is a fA node. Its only DC path is a stack of six pseudo-resistor
elements from outb (a buffered copy of out) to in, each two PMOS back to back with the gate on the middle node, so that a
rest offset stays small while a charge on C_F is held for seconds: the stack carries at most
48 fA at full swing at every corner, a time constant of at least 12.5 s, so a 250 ms half-period
of a lamp loses at most 1 % of its charge. Any
current into in moves the rest output by that current times the stack's resistance, which is
POhm-scale in the cold, so every source of leakage into in is removed where it starts:

- The OTA's input pair is thick oxide (sg13_hv_nmos 128u/1u), which the kit models with no gate
  current. A thin-oxide pair tunnels 0.2 to 1.8 pA over the corners.
- The settle switch across C_F is a T. Its device on in is thick oxide (sg13_hv_pmos 0.3u/8u)
  with its gate at vdda while open, and the inner node of the T is held at vbase.
- The stack's n-wells are fed from a well ladder (six thin-oxide elements of two 16u/0.25u
  devices, from outb to vbase), so each stack well sits at its element's middle node and the
  wells' leakage to substrate comes from outb and vbase rather than through the stack. At 85 C
  each well leaks about 7 pA to substrate on every process corner, while the ladder's devices
  with zero gate drive are 15 times weaker with slow transistors than with fast ones. The stack's
  junctions then carry about as much as its channels, so its nodes follow their wells, and
  wells that sag 5 mV below their elements lift the rest output by about 34 mV. The
  ladder is therefore wide, and it hangs, like the top of the stack, from outb, a copy of out
  made by dc_buf, a five-transistor unity-gain buffer on half a bias unit (0.25 uA). The buffer,
  not the OTA, carries the ladder's current, and its offset (up to 7 mV) moves only the
  long-term rest output, because the stack and its wells move together.
- The stack devices themselves are thick oxide (sg13_hv_pmos 0.3u/24u). A thin-oxide stack long
  enough for the droop limit left no operating point that ngspice could find
  (`doc/failures.md`). At full swing each element's current is set by its device with zero gate
  drive, which runs in weak inversion and scales with W/L, so the stack was made longer rather
  than given more elements. At fast_hot 0.3u/2u devices carried 0.52 pA (tau 1.2 s) and
  0.3u/24u devices carry 31 fA.

These thick-oxide devices are a departure from the specification's sg13_lv devices, made for the
reasons above. Every other device is sg13_lv, and the channel runs from the 1.2 V supply. The
kit's PSP cards add 1e-15 S across every MOS channel in simulation, so no element looks larger
than 1 POhm there; the physical stack at -40 C is larger still, and unmodelled leakage (MIM
dielectric, surfaces) is the limit of any claim below 1 fA.

### Conversion logic

`akepyr_ctrl` counts the frame, drives the ramp reset, the comparator reset (`az`), the plate
select (`sel`), `settle` and the ramp's mode line (`ramp_slow`), and counts ramp clocks until the
synchronised `comp` is high.

| port | direction | meaning |
|---|---|---|
| `clk` | in | 320 kHz conversion clock |
| `rst_n` | in | asynchronous reset, active low |
| `range` | in | 0 selects 0.6 pC full scale, 1 selects 2.4 pC |
| `zero` | in | closes settle for the rest of the frame and the next one |
| `slow` | in | selects the 10-bit slow range from the next frame |
| `comp` | in | comparator output, high once the ramp has passed the sample |
| `ramp_rst`, `az`, `sel` | out | ramp reset, comparator reset and plate select |
| `settle` | out | closes the switch across C_F |
| `ramp_slow` | out | steers three of ramp_gen's four output units away from the ramp |
| `code[9:0]` | out | code of the last conversion |
| `valid` | out | the code is good |

`settle` is high while `rst_n` is low and for the two frames after reset, in either range: the
range synchroniser takes the pin's level after reset without counting it as a change. After a
change of `range` it stays high for the rest of that frame and two more. `zero` passes through a
two-flop synchroniser like `range`. While it is seen high, settle is high, and it stays high for
the rest of the frame in which `zero` was last seen and the whole next frame. When a change of
range and `zero` overlap, the longer hold wins.

`slow` has the same two-flop synchroniser, and the first frame after reset is an 8-bit one. The frame in progress keeps its mode, and the new mode
starts at the next frame boundary, where the frame length changes between 320 and 1088 clocks and
`ramp_slow` follows one clock later, with the ramp still held at `vrst`. Settle is not touched by a
change of mode, so a charge held on C_F carries across it. The conversion of the frame in which the
change was seen is published with valid low, and the first frame in the new mode converts normally.

### Simulation

Every simulation runs with `gmin=1e-18 abstol=1e-16` in the configuration. Transient benches
start from a ramped supply with settle high, as the chip does after reset, so their first
operating point is the all-zero one; the amplifier decks ramp over 150 us, so the closed settle
T can bring in along with vbase. Small-signal benches (`noise`, `stability`) put the simulator's
ground on vbase and count a figure only when ngspice found the operating point by DC analysis.
The OTA's gain bench (`ota_open_loop`) loads the OTA with the core's capacitors and folds in the
DC conductance of what sits on out (the open range switch, the open settle device and dc_buf's
input), because the DC path hangs from outb and with it in the loop no operating point was found
at slow_cold. A transient deck that sets a looser abstol of its own does so only where its
error bound is under 1 % of its limit and a run at 1e-16 at every corner gave the same figures;
`doc/tolerances.md` keeps those comparisons. It also records two exceptions: at slow_cold the
comparator bench at 1e-16 did not finish in 30 minutes, and the model's curve decks at 1e-16 came
out up to 89 uV off the 1e-15, 5e-16 and 2e-16 runs, which agree with each other.

## The model

The real-number SystemVerilog model (`model/akepyr_model.sv`) runs the real conversion logic
against the channel's equations. Its input is the charge that has reached `in`. While settle is
closed C_F holds nothing. Once settle opens, C_F holds what arrives from then on, less what the DC
path carries off, which the model integrates clock by clock from a table of discharge rate
against the output's distance from rest. At the sampling instant vout is the range's transfer
curve at the held charge plus Gaussian noise. The comparator trips when the ramp has risen from
its start by vbase - vout plus the comparator's trip error at that level.

Every table comes from block runs at the same corner, made by the bench that uses the model in
the same run:

| table | block run |
|---|---|
| transfer curve in each range | charge amplifier, eight charges from -0.1 to 1.1 of full scale |
| ramp against time, in each mode | ramp source with its own bias and the comparator as load, for 1040 clocks at the slow range's slope |
| trip error, in each mode | comparator at six sample levels from 20 to 450 mV at each of the ramp's slopes |
| noise on each sample | .noise of the charge amplifier at its rest point, 1 Hz to 100 MHz, in each range |
| discharge rate | charge amplifier after a full-scale step in the 0.6 pC range, held for 0.5 s, then stepped back to 3/4, 1/2 and 1/4 of the swing for 0.1 s each |

A sample on C_S sees the OTA's white noise times the noise gain out to the loop's bandwidth, so
the model's noise is the .noise integral to 100 MHz (it has converged by 3 MHz), not the 1 Hz to
10 kHz figure of the noise row. The discharge table serves both ranges, because the stack
carries the same current at the same output in either. A rate smaller than the solver's
resolution (every hold at slow_cold, the quarter-swing hold at typ) is read as 0, and the bench
then prints no tau. The bench writes the tables as a
SystemVerilog include (`akepyr_params.svh`) that the build compiles in, so a missing entry stops
the build and a table out of order stops the run at time 0. The INL comes from a sweep of 40
inputs an LSB over both ranges, each converted from rest after a zero, with transition levels
found by counting codes and an endpoint fit (`akepyr_meas/linearity.py`).

In the slow range the model takes the slow ramp and trip-error tables. Each sample there carries
about 1 LSB rms of noise (0.6 pC range), so a transition found by counting would need far more
inputs an LSB. The slow range's INL comes from a sweep of 8 inputs an LSB with the model's noise
off, and the per-sample noise is printed in LSB beside it. The mid-scale codes that are compared
with the transistors are taken with the noise off in the slow range as well, since the
transistors are silent in a transient. The transistor side is the whole channel with its logic
(`benches/slow.sp`): power-up in the 8-bit range, a mid-scale charge held on C_F, a conversion,
the change to the slow range, and the slow conversions that follow, in each charge range.

<!-- model table, generated by scripts/datasheet_table.py; do not edit by hand -->

Printed by the model bench in the run of `.ci/run` on a clean clone of fa4813d (2026-12-25, ca_core extracted).

| quantity | unit | slow_cold | typ | fast_hot |
|---|---|---|---|---|
| rest output against vbase, 0.6 pC range | mV | -0.355 | -0.827 | -2.398 |
| rest output against vbase, 2.4 pC range | mV | -0.161 | -0.342 | -1.523 |
| charge gain, 0.6 pC range | mV/pC | 681.9 | 748.9 | 830.2 |
| charge gain, 2.4 pC range | mV/pC | 170.9 | 187.8 | 208.3 |
| output noise 1 Hz to 10 kHz, 0.6 pC range (.noise estimate) | mV | 0.1557 | 0.1865 | 0.2165 |
| output noise 1 Hz to 10 kHz, 2.4 pC range (.noise estimate) | mV | 0.039 | 0.0468 | 0.0543 |
| noise on each sample, 1 Hz to 100 MHz, 0.6 pC range (.noise estimate) | mV | 0.395 | 0.4783 | 0.5676 |
| noise on each sample, 1 Hz to 100 MHz, 2.4 pC range (.noise estimate) | mV | 0.1351 | 0.162 | 0.189 |
| noise on each sample in slow-range LSB, 0.6 pC range | LSB rms | 0.988 | 1.09 | 1.167 |
| noise on each sample in slow-range LSB, 2.4 pC range | LSB rms | 0.337 | 0.368 | 0.387 |
| ramp slope | V/s | 517.2 | 569.7 | 629.5 |
| ramp slope, slow range | V/s | 129.3 | 142.6 | 157.8 |
| comparator trip-error spread over the sample levels | mV | 0.526 | 0.584 | 0.848 |
| comparator trip-error spread over the sample levels, slow range | mV | 0.202 | 0.253 | 0.705 |
| largest INL, 0.6 pC range | LSB | 0.205 | 0.237 | 0.272 |
| largest INL, 2.4 pC range | LSB | 0.123 | 0.097 | 0.154 |
| largest INL, slow range, 0.6 pC range (noise off) | LSB | 0.196 | 0.26 | 0.515 |
| largest INL, slow range, 2.4 pC range (noise off) | LSB | 0.142 | 0.147 | 0.131 |
| code of 0.3 pC, model |  | 127 | 127 | 129 |
| code of 0.3 pC, transistors |  | 127 | 127 | 129 |
| code of 1.2 pC, model |  | 127 | 127 | 128 |
| code of 1.2 pC, transistors |  | 127 | 127 | 129 |
| slow-range code of 0.3 pC, model (noise off) |  | 507 | 506 | 509 |
| slow-range code of 0.3 pC, transistors |  | 507 | 506 | 509 |
| slow-range code of 1.2 pC, model (noise off) |  | 508 | 506 | 509 |
| slow-range code of 1.2 pC, transistors |  | 508 | 507 | 510 |

<!-- end of generated table -->

## Application

### Reading the channel

The host reads `code` and `valid` once a frame, early in the next frame (table under Conversion). A
negative charge (vout above vbase) that outweighs the untrimmed offset reads 0 with `valid` high,
because the comparator is already high when the ramp starts, and a charge beyond full scale reads
255, so 0 and 255 mean "at or beyond the end of the range". The charge stays on C_F until the stack
carries it away, which takes at least 12.5 s (the time constants below), so a persistent over-range
or negative charge keeps the code at 255 or 0. The host clears C_F with `zero`: settle closes for
the rest of that frame and the next one, and the frame after that converts from rest (row
`settle_zero`). Pulling `rst_n` low clears it too, for the two frames after reset (row
`settle_power_up`), and so does a change of `range`, for the rest of its frame and two more.

### Lamp and zero

In an NDIR sensor the lamp is pulsed at 1 to 4 Hz, so the detector current is positive while
the element heats and negative while it cools. The channel holds all charge since settle last
opened and reads only charge of one sign, so the host raises `zero` at each lamp-on edge, for at
least two clocks. The next frame's conversion, and that frame's own if `zero` came before its
sample, are published with `valid` low. From the frame after, the channel converts the heating
half from rest at 1 kS/s, so the host reads the whole heating curve (249 valid codes in each
250 ms heating half of the lamp bench). In the cooling half the
held charge falls back towards zero and the codes follow it down to 0. The amplitude is the code
at the end of the heating half, or a fit to the heating curve.

The model bench runs this on the model at each corner (`scripts/lamp.py`, `model/lamp_bench.sv`),
with the DC path and the tables from the block runs at that corner. A 2 Hz lamp heats the element
with a thermal time constant of 150 ms in each half, scaled so that the heating half peaks at 80 %
of full scale, for five periods in each range. The figure of row `lamp_loss` is the largest error
of a valid code in the heating halves after the first period, against the ideal code of the
charge that reached `in` since settle opened. Row `lamp_dc_loss` judges the DC path alone: the
largest difference in the heating halves between the sampled charge of the same run with and
without the model's DC path, before quantisation. The same lamp also runs at 1 Hz and 4 Hz and in
the slow range at 2 Hz (three periods each, in both ranges), which gives the DC path's loss and the
charge that reaches `in` while zero holds settle across the lamp range. That charge is not held.

<!-- lamp table, generated by scripts/datasheet_table.py; do not edit by hand -->

Printed by the model bench in the run of `.ci/run` on a clean clone of fa4813d (2026-12-25, ca_core extracted).

| quantity | unit | slow_cold | typ | fast_hot |
|---|---|---|---|---|
| largest code error in the heating halves, 2 Hz, 0.6 pC range | % of full scale | 0.7812 | 0.7812 | 1.172 |
| largest code error in the heating halves, 2 Hz, 2.4 pC range | % of full scale | 0.7812 | 0.7812 | 1.172 |
| charge carried off by the DC path by a sample, 1 Hz, 0.6 pC range | % of full scale | 0 | 0.0124 | 1.777 |
| charge carried off by the DC path by a sample, 2 Hz, 0.6 pC range | % of full scale | 0 | 0.0051 | 0.7856 |
| charge carried off by the DC path by a sample, 4 Hz, 0.6 pC range | % of full scale | 0 | 0.0022 | 0.3559 |
| charge carried off by the DC path by a sample, 2 Hz, slow range, 0.6 pC range | % of full scale | 0 | 0.0048 | 0.7408 |
| charge carried off by the DC path by a sample, 2 Hz, 2.4 pC range | % of full scale | 0 | 0.0013 | 0.1974 |
| charge that reaches in while zero holds settle, 1 Hz | % of the heating swing | 1.081 | 1.081 | 1.081 |
| charge that reaches in while zero holds settle, 2 Hz | % of the heating swing | 1.285 | 1.285 | 1.285 |
| charge that reaches in while zero holds settle, 4 Hz | % of the heating swing | 1.844 | 1.844 | 1.844 |
| charge that reaches in while zero holds settle, 2 Hz, slow range | % of the heating swing | 4.97 | 4.97 | 4.97 |
| largest code error in the heating halves, 2 Hz, slow range, 0.6 pC range | % of full scale | 0.9766 | 1.172 | 1.562 |
| largest code error in the heating halves, 2 Hz, slow range, 2.4 pC range | % of full scale | 0.6836 | 0.8789 | 0.7812 |
| DC input current that moves the rest code by 1 LSB in 500 ms, 0.6 pC range | fA | 4.99 | 5.219 | 5.585 |
| DC input current that moves the rest code by 1 LSB in 500 ms, 2.4 pC range | fA | 18.22 | 27.37 | 19.13 |

<!-- end of generated table -->

At fast_hot the `lamp_loss` figure is 1.17 % (3 LSB), over the row's 1 %, and the row is open
in `signoff/pending` with three recorded attempts (`doc/attempts/`). The DC path is not the
cause: with the DC path taken out of the model (a scratch run on the fast_hot tables of 4c90e33)
the figure is the same. The error is the converter's untrimmed offset, which is largest at low
codes (the rest output 2.4 mV below vbase plus the comparator's trip delay of 2.7 mV, +2.4 LSB on
average at fast_hot) and falls with a gain error of about -1 % towards high codes, plus the noise
on each sample. The row compares raw codes. A host that takes the first valid code after `zero`
as its zero would take out the offset part, which no run here has measured.

In the slow range the same lamp's largest code error is 1.56 % of full scale at fast_hot in the
0.6 pC range. The offset and the gain error are the same share of full scale there, and the finer
codes carry them, with the sample noise, without the rounding of the 8-bit code.

The DC path's own loss is `lamp_dc_loss`. It is largest at fast_hot, where the stack's time
constant is shortest (19 s in the 0.6 pC range), and it grows with the length of the heating
half: a 1 Hz lamp loses about 1.8 % of full scale there by the end of its heating half, a 2 Hz
lamp 0.8 % and a 4 Hz lamp 0.4 %. At typ and slow_cold it is below 0.02 % at every lamp rate.
Scaled from the 1.8 % at 19 s, a 1 Hz lamp at fast_hot would need a DC path with a time constant
of about 35 s to stay within 1 %, which this design does not have.

The charge that reaches `in` while zero holds settle is a fixed share of the heating swing at
each lamp rate, because settle is closed for a whole number of frames. In the slow range a frame
lasts 3.4 ms, so zero holds settle 3.4 times longer and 5.0 % of a 2 Hz heating swing is not
held, against 1.3 % in the 8-bit range. Raising `zero` before the lamp-on edge would avoid that
loss, but no run here has measured it.

### DC path and baseline

The baseline rows read the rest output 30 to 50 us after settle opens, so they give what the
settle T leaves behind and cannot see leakage, which acts over the DC path's time constant. Once
the stack has settled, outb rests at vbase + Vos (1 + G_T / G_stack) + I_in R_stack, with Vos the
OTA's offset, G_T the open settle T's conductance, G_stack the stack's and I_in the net current
into in from every other source, and out differs from outb by dc_buf's offset. At 85 C with slow
transistors the wells' sag adds to that (the DC path above). Row `rest_settled` holds this
long-term rest within 50 mV of its typical value at -40, 27 and 85 C on each process corner, from
the DC operating point of the amplifier with settle open. The table gives it in the 0.6 pC range,
and the DC path's time constant at full swing, tau = swing / (I_stack x charge gain), with the
stack current at full swing (row `stack_current`). That current is also the largest DC input
current that the channel can carry at full scale. With a lamp and `zero` at every period the
channel carries far less: a DC input current charges C_F from rest in every period, and the lamp
table gives the current that moves the rest code by 1 LSB over one 500 ms period (about 2.3 fC
in the 0.6 pC range). With less DC capacity than the first cut had, the rest output also takes
longer to follow a change of leakage, over tau.

<!-- dc table, generated by scripts/datasheet_table.py; do not edit by hand -->

From the run of `.ci/run` on a clean clone of fa4813d (2026-12-25, ca_core extracted).

| quantity | unit | slow_cold | typ | fast_hot |
|---|---|---|---|---|
| long-term rest output against vbase, 0.6 pC range, at -40 / 27 / 85 C (DC operating point) | mV | 1.915 / 1.558 / 18.86 | -1.373 / -2.345 / -3.842 | -4.778 / -5.761 / -12.74 |
| stack current at full swing, 0.6 pC range | pA | 2.562e-05 | 0.0002724 | 0.03112 |
| time constant of the DC path at full swing, 0.6 pC range | s | 2.346e+04 | 2206 | 19.35 |
| input-referred charge noise 1 Hz to 10 kHz, 0.6 pC range (.noise estimate) | fC rms | 0.2283 | 0.249 | 0.2608 |
| the same in electrons | e rms | 1425 | 1554 | 1628 |

<!-- end of generated table -->

Some terms of the long-term rest come from `make leak` (schematic, outside CI), which rests the
core for 500 s with in, out and vbase at 0.8 V and outb from dc_buf, and reads each device's
currents over the last 100 s. On the circuits of this datasheet it gave, at slow_cold / typ /
fast_hot: net current into in 7.9e-22 / 3.2e-19 / 3.8e-17 A (the stack's drain junction on in
dominates), G_T / G_stack 0.49 / 0.34 / 0.94, and a stack resistance at rest of 9673 / 1.35 /
0.0104 POhm from the devices' own conductances, which leave out the 1e-15 S that the PSP cards add
across every channel. I_in R_stack is then 7.6 / 0.43 / 0.40 mV, and with the PSP floor in the
stack's resistance it is below 1 mV at every one of these corners. The bench runs only at these
three corners, so it does not show the wells' sag with slow transistors at 85 C, which
`rest_settled` covers. The open T adds up to 94 % (fast_hot) to
the OTA's offset in the long-term rest.

### Detector return and vbase

The benches return the detector's 20 pF to ground, as the specification's bench does. vbase then
reaches vout with the noise gain, 1 + C_det / C_F (about 16 in the 0.6 pC range at low
frequency), while the comparator's plate S sees vbase directly, so vbase noise and ripple appear
in the code. With the detector returned to vbase, vbase reaches vout at nearly unity and cancels
in the comparison, because S also moves to vbase. We recommend the return to vbase.

`make vbase` (design run outside CI, `scripts/vbase_ripple.py`) applies 1 mV peak to peak at
320 kHz to vbase behind its 1 kOhm and converts a mid-scale charge in the 0.6 pC range at eight
ripple phases, and measures vbase's transfer to vout at the rest point. The figures below are
from its runs on 4c4d068 (ca_core extracted, other blocks schematic, logic in d_cosim, analog
clock, comparator and ramp before their mismatch resizing). The requirement columns are the vbase
noise, flat from 1 Hz to 10 kHz, that alone adds 0.1 mV rms at vout, and the 320 kHz ripple on
vbase that moves the code by 0.5 LSB.

| corner | return | code shift at 1 mV pp | vout / vbase at 1 kHz | vbase noise for 0.1 mV rms at vout | ripple for 0.5 LSB |
|---|---|---|---|---|---|
| slow_cold | ground | 3 LSB | 14.8 | 6.8 uV rms (68 nV/rtHz) | 0.15 mV pp |
| slow_cold | vbase | 0 | 1.14 | 87 uV rms (874 nV/rtHz) | 0.90 mV pp |
| typ | ground | 3 LSB | 16.1 | 6.2 uV rms (62 nV/rtHz) | 0.17 mV pp |
| typ | vbase | 0 | 1.16 | 86 uV rms (863 nV/rtHz) | 1.02 mV pp |
| fast_hot | ground | 2 LSB | 17.8 | 5.6 uV rms (56 nV/rtHz) | 0.19 mV pp |
| fast_hot | vbase | 0 | 1.18 | 85 uV rms (845 nV/rtHz) | 1.17 mV pp |

With the vbase return vout follows vbase with a gain of 1.14 to 1.18, not 1, which points to
about 0.2 pF from `in` to vssa inside the channel, so vbase cancels in the comparison to about
0.16 of its value. The clock is also at 320 kHz, so each frame samples the ripple at the same
phase, and the code error is at most (1 + |vout / vbase|) times the ripple's peak.

## Plots

`make plots` runs the model, noise and one whole-channel conversion at typ
(`plots/akepyr.toml`) and draws these with `scripts/plots.py`. The plots below came from one such
run on 2026-12-24 with the circuits of d017b08.

![Transfer curve and INL](plot_transfer_inl.png)

The model's transfer curve and endpoint INL in both ranges at typ.

![Transfer curve and INL, slow range](plot_transfer_inl_slow.png)

The same in the slow range, with the model's noise off.

![Output noise density](plot_noise_density.png)

Output noise density at typ in the 0.6 pC range, .noise estimate on the extracted core.

![One conversion](plot_conversion.png)

One conversion of 0.3 pC in the 0.6 pC range at typ, on transistors: vout, the comparator
inputs X and Y, the ramp and the controls.

![ca_core layout](ca_core_layout.png)

The drawn charge-amplifier core (`make layout-png`): the 6 x 6 bank with its ring of dummies, the
stack in six wells, each holding its element with the well ladder's element under it, the range
switches and the settle T.

## Limits of these figures

The kit's PSP cards put 1e-15 S across every MOS channel, so no stack element looks larger than
1 POhm in simulation; the physical stack at -40 C is larger still. Leakage that the kit does not
model (the MIM dielectric, surfaces) bounds every claim below 1 fA at `in`. The stack's n-well
diodes are in the simulation at the area and edge of the drawn wells. The OTA's gain rows come
from the OTA with the core's capacitors as load and the DC conductance on out folded in (at most
0.0064 of the OTA's output conductance, at fast_hot at the 0.80 V level), not from the OTA with
the stack in its loop, for which ngspice found no operating point at slow_cold. In the whole-channel benches the clock
reaches the logic as an event source rather than as a 2 ns pulse through 1 kOhm, because it
drives no analog node (`doc/tolerances.md`). The model's slow-range INL carries about 0.1 LSB of
numerical uncertainty from its transfer curves: with curves from 1e-16 runs it read 0.38, 0.20
and 0.34 LSB at typ, slow_cold and fast_hot, against 0.27, 0.15 and 0.42 with the same decks at
1e-15 (`doc/tolerances.md`).
