# Akepyr

Akepyr is the pyroelectric detector channel of an industrial NDIR gas sensor, in IHP SG13G2 on
1.2 V sg13_lv devices, with thick-oxide devices only at the input pair and in the input node's DC path. A charge amplifier integrates the detector current on a MIM feedback bank
of 0.6 pC or 2.4 pC full scale, chosen by the `range` pin, and an 8-bit single-slope converter
turns its output into a code once per millisecond (1 kS/s from a 320 kHz clock). Everything
analog runs from vdda. The conversion logic is SystemVerilog and runs from vddd.

```
                 charge_amp                         comparator
 i_det || 20 pF  +-----------------------+          +------------------------------+
 ---------- in --| ca_core: Cf bank,     |-- vout --| S --C_S-- X --+              |
                 | range switches, stack,|          |               |-(2 stages)---|-- comp --> akepyr_ctrl --> code[7:0], valid
 vbase ----------| settle switch         |          | ramp --C_R-- Y+              |      ^          |
                 | ca_ota (NMOS in, FC)  |          +------------------------------+      |  clk     ramp_rst, az, sel, settle
                 +-----------------------+              ^ ramp_gen (PMOS source, C_RAMP) <-+ 320 kHz
 iref --> bias_gen --> bias lines and 0.5 uA current lines to every block
```

The comparison is made in the charge domain. At the end of each reset phase the amplifier output
is sampled on C_S, the plate S is then moved to vbase, and the sample appears on X as a step of
about 0.45 (vbase - vout). The ramp reaches Y through C_R, an equal capacitor with an equal load,
so the comparator trips when the ramp has risen by exactly vbase - vout while both of its inputs
start from the same reset level. C_F, C_S, C_R and C_RAMP are all the same 14.8 x 14.8 um cap_cmim
unit, so the converter gain rests on unit ratios, the ramp current's mirror ratio and the clock,
and the MIM corner (0.9 to 1.1 of nominal) cancels.

## The input node and its DC path

The amplifier input `in` is a fA node. Its only DC path is a stack of six pseudo-resistor elements
from out to in, each two PMOS back to back with the gate on the middle node, so that a rest
offset stays small while a full-scale output step droops by less than 0.4 % in 1 ms. Any current
into in moves the rest output by that current times the stack's resistance, which is POhm-scale
in the cold, so every source of leakage into in is removed where it starts:

- The OTA's input pair is thick oxide (sg13_hv_nmos 128u/1u), which the kit models with no gate
  current. A thin-oxide pair tunnels 0.2 to 1.8 pA over the corners.
- The settle switch across C_F is a T. Its device on in is thick oxide (sg13_hv_pmos 0.3u/8u)
  with its gate at vdda while open, and the inner node of the T is held at vbase.
- The stack's n-wells are fed from a well ladder (six short thin-oxide elements from out to
  vbase), so each stack well sits at its element's middle node and the wells' leakage to
  substrate comes from out and vbase rather than through the stack.
- The stack devices themselves are thick oxide (sg13_hv_pmos 0.3u/2u). A thin-oxide stack long
  enough for the droop limit (0.15u/40u) carries 6 um2 of gate per device, and the kit's
  gate-current model steps in units of about 0.5 fA at that size, so ngspice could not find an
  operating point for it at typ (see `doc/failures.md`).

These thick-oxide devices (the input pair, the T's device on in and the twelve stack devices) are
a departure from the specification's sg13_lv devices, made for the reasons above. Every other
device is sg13_lv, and the channel still runs from the 1.2 V supply. Every simulation runs with
`gmin=1e-18 abstol=1e-16`. In simulation the kit's PSP cards add 1e-15 S across every MOS channel,
so no element looks larger than 1 POhm; the physical stack at -40 C is larger still, and
unmodelled leakage (MIM dielectric, surfaces) is the limit of any claim below 1 fA.

Transient benches start from a ramped supply with settle high, as the chip does after reset, so
their first operating point is the all-zero one. The small-signal benches (`noise`, `ota_gain`)
put the simulator's ground on vbase, because ngspice could not settle the stack's POhm nodes
near 0.8 V (a node voltage carries a round-off of about 1e-16 of its value, which is mV of Newton
noise at a node held by 1e-15 S), and their figures count only when ngspice found the operating
point by DC analysis. With the extracted core the noise deck converges at all three corners. At
slow_cold the OTA gain converges only at the rest level (`ota_gain_rest`, vout 0.80 V). With the
stack carrying the output 0.25 V or more away from vbase, the OTA with the stack in its loop
converges down to about -25 C and no further, so the mid and low rows stay in `signoff/pending`.

ca_core is drawn by `layout/ca_core.tcl` and the channel's ca_core rows are judged on its
extraction. The bank's ring of dummies is tied to a substrate tap beside the bank, not to vbase
as first planned: twenty MIM units with both plates on vbase, which is fed through 1 kOhm, made
ngspice's time step collapse once the amplifier had settled, and on vssa their fringe capacitance
only moves from one AC ground to another.

## Results

The datasheet, `doc/datasheet.md`, describes the channel for its users: pins, operating
conditions, conversion timing, every specification row at the three corners with its source,
the model's characteristics and the plots. The table below is the datasheet's, written from
the same run by `scripts/datasheet_table.py`.

Figures from one run of `.ci/run` on a clean clone of dae435e, which differs from this tree
only in this README and the datasheet (28 minutes 47 s on 8 cores, 139 CPU
minutes; pytest 120 passed; `signoff run` ended SIGNOFF OPEN for `akepyr.toml`, open only on the
OTA's gain at 0.55 and 0.30 V at slow_cold, and SIGNOFF PASS for `ca_core.toml`; all four planted
faults caught). Rows of ca_core's
benches use its extracted layout (capacitance only); every other block is a schematic. Mismatch
rows use fixed seeds at typ. Empty cells are rows that the specification states at typ only, and
"no value" cells are listed in `signoff/pending` with their reason.

<!-- rows table, generated by scripts/datasheet_table.py; do not edit by hand -->

Figures from the run of `.ci/run` on a clean clone of dae435e (2026-12-23, ca_core extracted).

| row | limit | slow_cold | typ | fast_hot | source |
|---|---|---|---|---|---|
| Gain ratio between the 0.6 pC and 2.4 pC ranges (extracted core) | 3.88 to 4.12 | 3.986 | 3.987 | 3.985 | extracted ca_core, other blocks schematic |
| Gain ratio between ranges in mismatch (extracted core) | 3.88 to 4.12 |  | 3.985 to 3.99 (16 samples) |  | extracted ca_core, other blocks schematic |
| Output noise 1 Hz to 10 kHz, 0.6 pC range (extracted core, .noise estimate) | at most 0.6 mV | 0.1636 | 0.1959 | 0.228 | extracted ca_core, other blocks schematic, .noise estimate |
| Output noise 1 Hz to 10 kHz, 0.6 pC range, stretch | at most 0.4 mV | 0.1636 | 0.1959 | 0.228 | extracted ca_core, other blocks schematic, .noise estimate |
| Droop in 1 ms after a full-scale step, 0.6 pC range (extracted core) | at most 0.4 % | -0.0004402 | 0.007481 | 0.08367 | extracted ca_core, other blocks schematic |
| Droop in 1 ms after a full-scale step, 2.4 pC range (extracted core) | at most 0.4 % | -0.0001219 | 0.001864 | 0.02091 | extracted ca_core, other blocks schematic |
| Output baseline with no input, against its 27 C typical value (extracted core) | -50 to 50 mV | 0.467 / 1.797 | 0 | -1.564 / -1.192 | extracted ca_core, other blocks schematic |
| Output baseline with no input in mismatch, against the typical value (extracted core) | -50 to 50 mV |  | -1.723 to 1.669 (16 samples) |  | extracted ca_core, other blocks schematic |
| Charge-amplifier loop phase margin, 0.6 pC range | at least 55 deg | 83.27 / 78.36 | 82.19 / 76.93 | 80.59 / 75.37 | extracted ca_core, other blocks schematic |
| Charge-amplifier loop phase margin, 2.4 pC range | at least 55 deg | 77.65 / 75.48 | 76.57 / 74.42 | 75.2 / 73.24 | extracted ca_core, other blocks schematic |
| Worst code error of three steps in each range, each from rest, as % of full scale (transistors) | at most 5 % |  | 0.5469 |  | transistors (extracted ca_core, other blocks schematic), logic in d_cosim |
| Worst code error of one mid-scale step in each range, as % of full scale (transistors) | at most 5 % | 0.3906 | 0 | 0 | transistors (extracted ca_core, other blocks schematic), logic in d_cosim |
| Worst code error of one mid-scale step in each range in mismatch, as % of full scale (transistors) | at most 5 % |  | 0 to 2.344 (6 samples) |  | transistors (extracted ca_core, other blocks schematic), logic in d_cosim |
| Mid-scale code shift under 10 mV peak-to-peak 320 kHz ripple on vdda (transistors) | at most 1 LSB | 0 | 0 | 0 | transistors (extracted ca_core, other blocks schematic), logic in d_cosim |
| Analog supply power over a conversion frame at 1.2 V and 27 C, reference current included (transistors) | at most 40 uW |  | 12.05 |  | transistors (extracted ca_core, other blocks schematic), logic in d_cosim |
| INL over all 256 codes in both ranges after an endpoint fit (model) | at most 1 LSB | 0.131 | 0.134 | 0.214 | model, from block runs at the corner |
| INL over all 256 codes in both ranges after an endpoint fit (model), stretch | at most 0.5 LSB | 0.131 | 0.134 | 0.214 | model, from block runs at the corner |
| Model against transistors on the code of a mid-scale input | at most 2 LSB | 1 | 0 | 0 | model, from block runs at the corner |
| Failures of the self-checking logic bench around the model | at most 0 |  | 0 |  | logic in Verilator around the model |
| Unknown outputs after reset in Icarus | at most 0 |  | 0 |  | logic in Icarus |
| Routing violations of the conversion logic in the kit's OpenROAD flow | at most 0 |  | 0 |  | routed logic, OpenSTA at the flow's slow and fast corners |
| Worst setup or hold slack at the slow corner with a 5% derate | at least 0 ns |  | 0.2927 |  | routed logic, OpenSTA at the flow's slow and fast corners |
| Worst setup or hold slack at the fast corner with a 5% derate | at least 0 ns |  | 0.1237 |  | routed logic, OpenSTA at the flow's slow and fast corners |
| Frames from power-up until the code holds within 1 LSB with valid high (transistors) | at most 2 frames | 2 | 2 | 2 | transistors (extracted ca_core, other blocks schematic), logic in d_cosim |
| Frames after a change of range until the code holds within 1 LSB with valid high (transistors) | at most 3 frames | 3 | 3 | 3 | transistors (extracted ca_core, other blocks schematic), logic in d_cosim |
| OTA open-loop gain at vout 0.55 V with its real load (schematic) | at least 72 dB | no value | 74.74 | 74.28 | schematic OTA with the extracted core |
| OTA open-loop gain at vout 0.30 V with its real load (schematic) | at least 66 dB | no value | 73.15 | 68.28 | schematic OTA with the extracted core |
| OTA open-loop gain at vout 0.80 V with its real load (schematic) | at least 66 dB | 72.72 | 75.16 | 75.39 | schematic OTA with the extracted core |
| Largest stack element voltage at full swing once the well ladder has settled (extracted core) | at most 100 mV | 71.04 | 75.59 | 95.25 | extracted ca_core, other blocks schematic |
| Ramp current within 1.5 % of 8.82e-3 of the 0.5 uA reference (schematic) | 4.344 to 4.476 nA | 4.395 | 4.412 | 4.42 | schematic |
| Ramp source output resistance over 0.25 to 0.80 V (schematic) | at least 50 GOhm | 3548 | 1809 | 206.9 | schematic |
| Ramp reset switch off current with the ramp at 0.75 V (schematic) | at most 20 pA | 0.01154 | 0.09672 | 1.253 | schematic |
| Spread of the comparator trip error over sample levels 0.02 to 0.45 V at the ramp's slope, 1 LSB (schematic) | at most 1.77 mV | 0.1049 | 0.2775 | 0.68 | schematic |
| comp already high at the ramp start with vout 5 mV above vbase (schematic) | at least 1 | 1 | 1 | 1 | schematic |

<!-- end of generated table -->

`ca_core.toml` judges the drawn core alone: DRC and LVS clean, and the bank's capacitance ratio
on the extracted netlist 3.983 / 3.958 / 3.968 at typ / slow_cold / fast_hot. The element row's bench also prints the worst element
10 us after the step, before the well ladder has followed, and the stack current at full swing.
The phase margin comes from injected tones in a transient; at typ it reads 0.5 to 0.7 degrees
above an AC analysis of the same loop. The corner crossings in `doc/crossings.md` ran on an earlier
tree with the same circuits; the OTA's gain at the rest level misses 66 dB by 0.6 dB at ff,
1.08 V and 85 C (`signoff/pending`).

## Getting started

Two commands do all the set-up a fresh machine with the tools below needs. The first runs one
mid-scale conversion in each range at typ, from power-up, and prints the codes and the error; the
second runs the tests.

    make demo
    make check

`make check` runs pytest (code extraction, the INL fit, the ripple figures, the model against
its ideal parameters and a directed bench of the conversion logic in Icarus), draws ca_core with
Magic (`make layout`), and then runs `signoff run` on every configuration in `signoff/`:
`akepyr.toml` for the channel's rows and `ca_core.toml` for the drawn core (DRC, LVS, extraction
and the bank's ratio on the extracted netlist). The channel's ca_core rows are judged on the
extracted core. `akepyr.toml` also runs the real-number model with its block runs at each corner
(`scripts/model.py`), the logic bench around the model (`scripts/ctrl_bench.sh`), the reset test
(`scripts/ctrl_reset.sh`) and the kit's OpenROAD flow on the logic (`scripts/flow.sh`), and plants
four faults. The project needs these tools: ngspice with XSPICE and d_cosim, Verilator (the
logic's library is built by ngspice's `vlnggen`, and the model and logic bench are Verilator
binaries), Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`,
Magic, Netgen and KLayout, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy and
pytest (matplotlib for `make plots`), and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run`
means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

While designing, one bench runs at one corner with

    make sim BENCH=convert CORNER=typ

Three design runs stay outside CI. `make plots` runs the model, the noise bench and one
whole-channel conversion at typ and draws the datasheet's plots. `make crossings` runs one shortest bench per block at the
corner crossings (ss at 1.08 V and -40 C, ff at 1.08 V and 85 C, and each process against the
other extreme of the passives) and writes `doc/crossings.md`. `make leak` prints the current
into in at rest by source, on the schematic at the three corners. `make layout-png` renders
`doc/ca_core_layout.png`.

## Tree

| path | contents |
|---|---|
| `spice/` | one leaf block a file (`ca_ota`, `ca_core`, `bias_gen`, `ramp_gen`, `comparator`) and the plain parents `charge_amp` and `akepyr` |
| `rtl/akepyr_ctrl.sv` | conversion logic |
| `model/` | real-number model of the channel around the real logic, and its sweep top for the model bench |
| `verif/` | logic bench around the model (Verilator) and reset test (Icarus) |
| `flow/` | OpenROAD flow settings, SDC and corner timing for the logic |
| `cosim/` | bench-side wrapper for d_cosim |
| `benches/` | ngspice decks, one a bench; `channel.inc` is the whole channel with its logic and `amp.inc` the charge amplifier with its bias and load |
| `layout/` | Magic script that draws ca_core, the bank-ratio deck of its own configuration, and the PNG renderer |
| `crossings/` | configuration of the design runs outside CI (corner crossings, leakage bench) |
| `scripts/baseline.py` | rest-output bench at the run's corner against typical 27 C |
| `scripts/model.py` | model bench: block runs, parameters, INL sweep and agreement |
| `scripts/flow.sh`, `ctrl_bench.sh`, `ctrl_reset.sh` | the logic's command benches |
| `scripts/plots.py`, `datasheet_table.py` | the datasheet's plots and tables |
| `plots/` | configuration of the plot runs outside CI |
| `scripts/crossings_report.py` | writes `doc/crossings.md` from the crossing runs |
| `akepyr_meas/` | code extraction, figures from transients and the INL fit, used by the benches |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest, the directed logic bench, test inputs in `cases/` and planted faults |
| `doc/` | the datasheet and its plots, design review findings, the failure log, the crossing results and the layout picture |

## Conversion

A frame is 320 clocks. The logic holds the ramp and X and Y at vrst for 64 clocks, samples vout
when az falls at clock 61, moves S to vbase at clock 62 and runs the ramp for 256 clocks from
clock 64. comp is read as a level through a two-flop synchroniser, so a comparator that is high
when the ramp starts gives 0 and one that never trips gives 255. The code is published three
clocks into the next frame.

| port | direction | meaning |
|---|---|---|
| `clk` | in | 320 kHz conversion clock |
| `rst_n` | in | asynchronous reset, active low |
| `range` | in | 0 selects 0.6 pC full scale, 1 selects 2.4 pC |
| `comp` | in | comparator output, high once the ramp has passed the sample |
| `ramp_rst`, `az`, `sel` | out | ramp reset, comparator reset and plate select |
| `settle` | out | closes the switch across C_F |
| `code[7:0]` | out | code of the last conversion |
| `valid` | out | the code is good |

settle is high while `rst_n` is low and for the two frames after reset. After a change of
`range` it stays high for the rest of that frame and two more. valid is low for a conversion
whose sample was taken with settle high or whose range changed before it was published.
