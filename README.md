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

Figures from one run of `.ci/run` on a clean clone of this tree (CI_RUN_LINE). Rows of ca_core's
benches use its extracted layout (capacitance only); every other block is a schematic. Mismatch
rows use fixed seeds at typ. Empty cells are rows that the specification states at typ only, and
"no value" cells are listed in `signoff/pending` with their reason.

<!-- rows table, generated by scripts/datasheet_table.py; do not edit by hand -->
<!-- end of generated table -->

`ca_core.toml` judges the drawn core alone: DRC and LVS clean, and the bank's capacitance ratio
on the extracted netlist CF_RATIO_LINE. The element row's bench also prints the worst element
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
