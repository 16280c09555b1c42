# Akepyr

Akepyr is the pyroelectric detector channel of an industrial NDIR gas sensor, in IHP SG13G2 on
1.2 V sg13_lv devices. A charge amplifier integrates the detector current on a MIM feedback bank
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

## Results

Figures from the sign-off run of CI, on schematics with estimated wire loads (no block is drawn
yet). Mismatch rows use fixed seeds at typ.

RESULTS_TABLE

Rows not met, and parts not built yet, are listed with their reasons in `signoff/pending`, which
CI prints.

## Getting started

Two commands do all the set-up a fresh machine with the tools below needs. The first runs one
mid-scale conversion in each range at typ, from power-up, and prints the codes and the error; the
second runs the tests.

    make demo
    make check

`make check` runs pytest (code extraction and a directed bench of the conversion logic in Icarus)
and then `signoff run` on every configuration in `signoff/`. The project needs these tools:
ngspice with XSPICE and d_cosim, Verilator (its library is built by ngspice's `vlnggen`), Icarus
Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest, and
`signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run`
means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

While designing, one bench runs at one corner with

    make sim BENCH=convert CORNER=typ

## Tree

| path | contents |
|---|---|
| `spice/` | one leaf block a file (`ca_ota`, `ca_core`, `bias_gen`, `ramp_gen`, `comparator`) and the plain parents `charge_amp` and `akepyr` |
| `rtl/akepyr_ctrl.sv` | conversion logic |
| `cosim/` | bench-side wrapper for d_cosim |
| `benches/` | ngspice decks, one a bench; `channel.inc` is the whole channel with its logic |
| `scripts/baseline.py` | rest-output bench at the run's corner against typical 27 C |
| `akepyr_meas/` | code extraction and figures from transients, used by the decks' post scripts |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest, the directed logic bench and planted faults |
| `doc/` | design review findings and the failure log |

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
