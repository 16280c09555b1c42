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

Figures from one run of `.ci/run` on a clean clone of this tree, on schematics with estimated wire
loads (no block is drawn yet). Mismatch rows use fixed seeds at typ. Empty cells are rows that the
specification states at typ only.

| row | limit | typ | slow_cold | fast_hot | state |
|---|---|---|---|---|---|
| gain ratio between ranges | 3.88 to 4.12 | 3.986 | 0.098 | 3.982 | open |
| gain ratio, 16 mismatch samples | 3.88 to 4.12 | 3.983 to 3.989 | | | met |
| output noise 1 Hz to 10 kHz, 0.6 pC range (.noise estimate) | 0.6 mV | 0.218 | 0.002 (output at the rail) | 0.251 | met |
| droop in 1 ms, 0.6 pC range | 0.4 % | 0.023 | no value | 3.13 | open |
| droop in 1 ms, 2.4 pC range | 0.4 % | 0.006 | no value | 0.80 | open |
| largest stack element voltage | 100 mV | 75.7 | no value | 96.2 | |
| baseline against typical 27 C | +/-50 mV | 0 | no operating point | -76.6 | open |
| baseline, 16 mismatch samples (both ranges) | +/-50 mV | -27.3 to +23.9 | | | met |
| phase margin, 0.6 pC range (with and without C_S) | 55 deg | 76.5, 81.8 | no value | 75.3, 80.6 | open |
| phase margin, 2.4 pC range (with and without C_S) | 55 deg | 73.9, 76.1 | no value | 73.2, 75.3 | open |
| three steps a range from rest, worst error | 5 % FS | 0.94 | | | met |
| mid-scale step in each range, worst error | 5 % FS | 0.39 | 0.39 | 1.56 | met |
| mid-scale step, 6 mismatch samples | 5 % FS | 0.39 to 3.91 | | | met |
| code shift under 10 mV pp vdda ripple, 8 phases | 1 LSB | 0 | 12 | 5 | open |
| analog supply power over a frame | 40 uW | 12.1 | | | met |
| frames to a settled code after power-up | 2 | 2 | 3 | 2 | open |
| frames to a settled code after a change of range | 3 | 3 | 3 | 3 | met |
| OTA gain at vout 0.55 / 0.30 / 0.80 V | 72 / 66 / 66 dB | 73.2 / 72.2 / 72.1 | 73.6 / 73.3 / 70.0 | 72.5 / 67.6 / 72.6 | met |
| ramp current (4.41 nA within 1.5 %) | 4.344 to 4.476 nA | 4.412 | 4.395 | 4.420 | met |
| ramp source output resistance | 50 GOhm | 2030 | 2880 | 211 | met |
| ramp reset switch leakage | 20 pA | 0.10 | 0.01 | 1.25 | met |
| comparator trip error spread over sample levels | 1.77 mV | 3.62 | 1.13 | 14.9 | open |
| INL (model), model agreement, logic bench, reset test, flow | | not built | | | open |

The three steps at typ read 26, 127 and 228 in the 0.6 pC range and 26, 127 and 228 in the
2.4 pC range, against ideal codes of 25.6, 128 and 230.4. At slow_cold the amplifier input's
gate current is larger than the stack can carry, so the output slowly rails; the whole-channel
benches there finish before it does, but the block benches see the rail. The noise figure at
slow_cold comes from that railed operating point and means nothing. A design run of the convert
deck at typ (`make sim BENCH=convert`, 11 ms and six conversions) took 177 s of CPU, about 30 s a
conversion, and the whole of `.ci/run` took 6 minutes on 8 cores.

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
