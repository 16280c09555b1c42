# Simulator tolerances

Every simulation runs with `gmin=1e-18 abstol=1e-16 pivrel=0.9`, the `[spice]` options of the sign-off configuration, because the amplifier input is a fA node held by a POhm path. A transient deck may loosen abstol in its own `.options` when two things hold:

- its error bound, abstol times the simulated time of one transient over C_F (1.33 pF in the 0.6 pC range), is under 1 % of the limit of its row, and
- a run at abstol 1e-16 gives the same figures at every corner its rows use (typ only for rows that the specification states at typ).

Operating points and small-signal benches on `in` keep 1e-16. Every deck below prints the options in force with `option` after its first transient, so each run log shows the abstol it ran with. The error bound is a charge, so we compare it with the limit as a voltage on C_F. One LSB in the 0.6 pC range is 1.76 mV, and 5 % of full scale is 22.5 mV.

## Whole-channel decks

The whole-channel decks (the channel with its logic in d_cosim through Verilator) run at abstol 1e-15 with a largest time step of 250 ns and `method=trap`, and the logic's clock comes from an event source (`benches/channel.inc`). The clock drives no analog node; as a 2 ns pulse through 1 kOhm its edges restarted the time step 640 times a frame, and that was about 85 % of the CPU time.

| deck | rows | longest transient | error bound at 1e-15 | 1 % of the limit |
|---|---|---|---|---|
| convert_mid | convert_corners, convert_mismatch, convert_full_scale_mismatch | 4.07 ms (two runs) | 3.1 uV | 0.23 mV |
| convert | convert_typ | 11.07 ms | 8.3 uV | 0.23 mV |
| ripple | supply_ripple | 12.07 ms | 9.1 uV | 18 uV (1 LSB) |
| power | power | 3.03 ms | 2.3 uV, and 1.2 fW of supply power | 0.4 uW |
| settle | settle_power_up, settle_range, settle_zero | 9.19 ms (two runs) | 6.9 uV | 18 uV (the 1 LSB settling band) |

### The decks as committed, at 1e-15 and at 1e-16

Run on the tree of this record (the commit after 6d21d65), blocks schematic except ca_core, which is its extracted layout (capacitance only), with `signoff sim` at one corner and no mismatch samples. The 1e-16 runs used a scratch copy of each deck with only its abstol line removed. CPU seconds are user time of that command, eight runs at a time on eight cores.

| deck | corner | CPU s at 1e-15 / 1e-16 | figures, the same at both |
|---|---|---|---|
| convert_mid | typ | 74 / 82 | codes 128, 229, 128, 230 (lo_50, lo_90, hi_50, hi_90); err_pct 0, err_fs_pct 0.5469 |
| convert_mid | slow_cold | 127 / 158 | codes 128, 230, 128, 231; err_pct 0, err_fs_pct 0.2344 |
| convert_mid | fast_hot | 65 / 67 | codes 129, 230, 129, 231; err_pct 0.3906, err_fs_pct 0.2344 |
| settle | typ | 153 / 149 | frames 2 (power-up, 2.4 pC), 3 (range), 2 (power-up, 0.6 pC); final codes 128 |
| settle | slow_cold | 239 / 298 | frames 2, 3, 2; final codes 128 |
| settle | fast_hot | 118 / 119 | frames 2, 3, 2; final codes 129 |
| ripple | typ | 114 / 114 | code 128 in all ten frames; shift 0, drift 0 |
| ripple | slow_cold | 167 / 179 | code 128 in all ten frames; shift 0, drift 0 |
| ripple | fast_hot | 101 / 101 | code 129 in all ten frames; shift 0, drift 0 |
| convert | typ | 105 / 108 | codes 27, 128, 229, 26, 128, 230; err_pct 0.5469 |
| power | typ | 31 / 29 | 12.223 uW |

### The settle deck with its zero event

The settle deck's second run now lasts nine frames and clears a held mid-scale charge with `zero`
in frame 5. It was compared again on the circuits of 4c90e33 (the long stack), with the same
scratch copy method, four or five runs at a time on eight cores.

| corner | CPU s at 1e-15 / 1e-16 | figures, the same at both |
|---|---|---|
| typ | 146 / 149 | frames 2 (power-up, 2.4 pC), 3 (range), 2 (power-up, 0.6 pC), 2 (zero); held code 128, final codes 128, 128, 128, 0 |
| slow_cold | 288 / 350 | frames 2, 3, 2, 2; held code 128, final codes 128, 128, 128, 0 |
| fast_hot | 153 / 144 | frames 2, 3, 2, 2; held code 129, final codes 129, 129, 129, 2 |

### The event clock against the analog clock

The same decks with the clock as a 2 ns pulse through 1 kOhm into the logic's input bridge and a largest step of 1 us, at abstol 1e-15, on the same tree (ripple and power with the logic library of the tree before the power-up fix, which runs in the 0.6 pC range only and does not touch them). The codes and figures were the same as with the event clock at every corner.

| deck | corner | CPU s, analog clock | figures |
|---|---|---|---|
| convert_mid | typ / slow_cold / fast_hot | 197 / 247 / 205 | as above |
| settle | typ / slow_cold / fast_hot | 332 / 413 / 319 | as above |
| ripple | typ / slow_cold / fast_hot | 288 / 332 / 280 | as above |
| convert | typ | 268 | as above |
| power | typ | 92 | 12.223 uW |

### First comparison, analog clock

The comparison below was run on revision 2f22919. Blocks are schematics except ca_core, which is its extracted layout (capacitance only). The 1e-16 runs used a scratch copy of each deck in which only the abstol line was changed, and every run used `signoff sim` at one corner with no mismatch samples. CPU seconds are user plus system time of that command on one core, the extraction of ca_core included (under 1 s). They were taken on a shared machine under full load, so they vary by several percent from run to run.

#### convert_mid

Each run powers up in one range and converts the mid-scale step in frame 2 and the 90 % step in frame 3. err_pct (the locked rows) is the worse of the two mid-scale steps, and err_fs_pct the worse of the two 90 % steps.

| corner | abstol | CPU s | lo_50 | lo_90 | hi_50 | hi_90 | err_pct | err_fs_pct |
|---|---|---|---|---|---|---|---|---|
| typ | 1e-16 | 153 | 128 | 229 | 128 | 230 | 0 | 0.5469 |
| typ | 1e-15 | 158 | 128 | 229 | 128 | 230 | 0 | 0.5469 |
| slow_cold | 1e-16 | 212 | 129 | 231 | 129 | 232 | 0.3906 | 0.625 |
| slow_cold | 1e-15 | 196 | 129 | 231 | 129 | 232 | 0.3906 | 0.625 |
| fast_hot | 1e-16 | 152 | 128 | 229 | 128 | 229 | 0 | 0.5469 |
| fast_hot | 1e-15 | 155 | 128 | 229 | 128 | 229 | 0 | 0.5469 |

Every code was valid.

#### convert (typ only)

| corner | abstol | CPU s | lo_10 | lo_50 | lo_90 | hi_10 | hi_50 | hi_90 | err_pct |
|---|---|---|---|---|---|---|---|---|---|
| typ | 1e-16 | 220 | 27 | 128 | 229 | 27 | 128 | 230 | 0.5469 |
| typ | 1e-15 | 193 | 27 | 128 | 229 | 27 | 128 | 230 | 0.5469 |

#### ripple

The code was the same in all ten frames of each run (the two unrippled references and the eight phases).

| corner | abstol | CPU s | code in every frame | code_shift_lsb | drift_lsb |
|---|---|---|---|---|---|
| typ | 1e-16 | 229 | 128 | 0 | 0 |
| typ | 1e-15 | 214 | 128 | 0 | 0 |
| slow_cold | 1e-16 | 266 | 129 | 0 | 0 |
| slow_cold | 1e-15 | 240 | 129 | 0 | 0 |
| fast_hot | 1e-16 | 226 | 128 | 0 | 0 |
| fast_hot | 1e-15 | 202 | 128 | 0 | 0 |

#### power (typ only)

| corner | abstol | CPU s | idd_avg | vdda_uw |
|---|---|---|---|---|
| typ | 1e-16 | 62 | -10.119 uA | 12.143 |
| typ | 1e-15 | 62 | -10.119 uA | 12.143 |

#### settle

| corner | abstol | CPU s | frames_power_up_hi | frames_power_up_lo | frames_range | final codes |
|---|---|---|---|---|---|---|
| typ | 1e-16 | 254 | 2 | 2 | 3 | 128 |
| typ | 1e-15 | 255 | 2 | 2 | 3 | 128 |
| slow_cold | 1e-16 | 362 | 2 | 2 | 3 | 129 |
| slow_cold | 1e-15 | 314 | 2 | 2 | 3 | 129 |
| fast_hot | 1e-16 | 243 | 2 | 2 | 3 | 128 |
| fast_hot | 1e-15 | 235 | 2 | 2 | 3 | 128 |

#### Cost against the earlier decks

The decks before this change ran at abstol 1e-16 with a largest step of 250 ns (revision e0d6289). convert_mid then converted one mid-scale step in each range with a change of range in the middle, 7 frames against the 8 it runs now. The runs below are at typ, on the same machine and in the same way as above.

| deck | CPU s before | CPU s now (1e-15, 1 us) | figures before |
|---|---|---|---|
| convert_mid | 198 | 158 | codes 128 and 128, err_pct 0 |
| convert | 326 | 193 | the same codes and err_pct as now |
| ripple | 368 | 214 | the same codes as now |
| power | 99 | 62 | 12.143 uW |
| settle | 417 | 255 | the same frames and codes as now |

The model bench runs convert_mid as well, with the same options, and took 449 CPU s at typ in all.

## Amplifier and block decks

### droop

Error bound 1e-15 A x 1.45 ms / 1.33 pF = 1.1 uV, against 1 % of the limit (0.4 % of 0.45 V is 1.8 mV, so 18 uV). Run on ef990d1 with the widened OTA; blocks schematic, ca_core extracted.

| corner | abstol | CPU s | lo_pct | hi_pct |
|---|---|---|---|---|
| typ | 1e-16 | 755 | 0.00714545 | 0.00177517 |
| typ | 1e-15 | 68 | 0.00714545 | 0.00177517 |
| slow_cold | 1e-16 | 1106 | -0.000439996 | -0.000121871 |
| slow_cold | 1e-15 | 171 | -0.000439996 | -0.000121871 |
| fast_hot | 1e-16 | 514 | 0.0867467 | 0.0216675 |
| fast_hot | 1e-15 | 96 | 0.0867266 | 0.0216475 |

At fast_hot the two differ by 0.1 uV of droop, inside the bound.

### The slow deck

`benches/slow.sp`, the whole channel through a change to the slow range, runs at the configuration's abstol of 1e-16, unlike the other channel decks. Its longest transient is 10.9 ms, so 1e-15 would bound the error at 8.2 uV, over 1 % of the slow range's LSB (4.4 uV). At 5e-16 (4.1 uV) it gave the same figures as at 1e-16 at every corner but saved no time, so it keeps 1e-16. The runs were made on the circuits of 7b1f1ca, from the model bench's run folders, with only the abstol line removed for 1e-16. CPU seconds are user time of one ngspice run with up to nine simulations on eight cores, so they compare only roughly.

| corner | CPU s at 5e-16 / 1e-16 | figures, the same at both |
|---|---|---|
| typ | 215 / 154 | codes 127 (lo_50), 127 (hi_50), 506 (slow_lo_50), 507 (slow_hi_50); frames_mode 1; err_pct 0.3906, slow_err_pct 0.5859 |
| slow_cold | 394 / 331 | codes 127, 127, 507, 508; frames_mode 1; err_pct 0.3906, slow_err_pct 0.4883 |
| fast_hot | 192 / 141 | codes 129, 129, 509, 510; frames_mode 1; err_pct 0.3906, slow_err_pct 0.2930 |

### gain and baseline

Both decks run at abstol 1e-15. The gain deck runs two transients of 445 us (one a range) and the baseline bench four of 430 us (each range at the corner and at the typical 27 C condition), so the error bounds are 1e-15 A x 445 us / 1.33 pF = 0.33 uV and 1e-15 A x 430 us / 1.33 pF = 0.32 uV. For gain_ratio and gain_ratio_mismatch, 1 % of the +/-3 % limit is 0.03 % of either 45 mV step (13 uV). For baseline and baseline_mismatch it is 0.5 mV. Neither deck has an operating-point analysis of its own. Every source is at 0 V at t = 0, so the transient starts from the all-zero point and the looser abstol acts on the transient alone.

The comparison was run on fd840df (ca_core extracted, the other blocks schematic) with `signoff sim` at one corner, and at typ also with the 16 mismatch samples that the two mismatch rows use. The 1e-16 runs used a scratch copy of the tree with only the abstol line (and its comment) removed from `benches/gain.sp` and `scripts/baseline.py`. CPU seconds are user plus system time of the command, up to three commands at a time on eight cores. The typ rows are the nominal run alone, and the mismatch rows are one command for the nominal run and the 16 samples, two or three samples at a time.

| bench | corner | CPU s at 1e-15 / 1e-16 | figures, the same at both |
|---|---|---|---|
| gain | typ | 4 / 13 | lo_mv_per_pc 749.122, hi_mv_per_pc 187.8, ratio 3.98894 |
| gain | slow_cold | 5 / 11 | lo_mv_per_pc 681.872, hi_mv_per_pc 170.948, ratio 3.98877 |
| gain | fast_hot | 21 / 178 | lo_mv_per_pc 829.178, hi_mv_per_pc 208.228, ratio 3.98207 |
| gain | typ, 16 samples | 75 / 526 | ratio 3.98636 to 3.99108 |
| baseline | typ | 8 / 6 | rest_lo_mv 799.173, rest_hi_mv 799.660, shift_mv 0.000 and 0.000 |
| baseline | slow_cold | 10 / 9 | rest_lo_mv 799.645, rest_hi_mv 800.904, shift_mv 0.472 and 1.244 |
| baseline | fast_hot | 26 / 180 | rest_lo_mv 797.605, rest_hi_mv 798.478, shift_mv -1.568 and -1.182 |
| baseline | typ, 16 samples | 115 / 562 | shift_mv -1.724 to 1.677 |

In mismatch every sample gave the same figures at both settings to the printed digit, with three exceptions in the last digit. In the gain deck, lo_mv_per_pc of samples 10 and 15 moved by 0.002 (0.12 uV on the 45 mV step), so their ratio read 3.98649 and 3.98805 at 1e-15 against 3.9865 and 3.98806 at 1e-16. In the baseline bench, rest_lo_mv of sample 5 read 799.041 against 799.042, so its shift_mv read -0.132 against -0.131. Each difference is inside the error bound and four orders of magnitude below the row's margin. Summed over the three corners and the samples, the two benches cost 4.2 CPU minutes at 1e-15 against 24.5 at 1e-16.

### comp_trip

The comparator bench has no amplifier input node and runs at abstol 1e-15. Its longest transient is the slow-slope pass of 3.45 ms, so the bound is 1e-15 A x 3.45 ms / 1.33 pF = 2.6 uV, against 1 % of comp_trip_span_slow (9 uV). Run on fd840df with the same scratch copy method, abstol removed from the deck's options line:

| corner | CPU s at 1e-15 / 1e-16 | trip_err_span_mv | trip_err_span_slow_mv | largest change of a trip error |
|---|---|---|---|---|
| typ | 22 / 164 | 0.5843 / 0.5837 | 0.253 / 0.2541 | 1.4 uV (slow, 450 mV) |
| slow_cold | 25 / over 1800 | 0.526 / none | 0.2018 / none | none |
| fast_hot | 17 / 26 | 0.848 / 0.8475 | 0.7046 / 0.706 | 1.4 uV (slow, 450 mV) |

zero_high was 1 at both settings. At slow_cold the 1e-16 run was still in its first transient when signoff stopped it after 30 minutes, as it did with the earlier comparator, so that corner has no comparison. The changes at typ and fast_hot are the size of the time-step effect (the slow pass's 2 us largest step against 0.5 us moved its figures by up to 9 uV).

### model_curve (the model's transfer curve)

Error bound 1e-15 A x 700 us / 1.33 pF = 0.5 uV against 1 % of an LSB (18 uV). abstol is also the floor of the truncation-error test on every capacitor current, so at 1e-15 (and at 5e-16) with the deck's earlier largest step of 0.5 us one level of the staircase came out 0.26 to 0.28 mV off, at a different level at each corner. With the largest step at 0.2 us, every level at every corner and in both ranges lay within 50 uV (0.03 LSB) of the run at 1e-16 and 0.5 us, on 94c3df9 plus the 150 us ramp:

| corner | range | levels 3 to 7 at 1e-16 (V) | the same at 1e-15, 0.2 us (V) |
|---|---|---|---|
| typ | 0.6 pC | 0.66438 0.57453 0.48470 0.39489 0.30511 | 0.66436 0.57450 0.48466 0.39484 0.30506 |
| typ | 2.4 pC | 0.66447 0.57434 0.48421 0.39410 0.30399 | 0.66445 0.57431 0.48418 0.39406 0.30394 |
| slow_cold | 0.6 pC | 0.67692 0.59510 0.51328 0.43148 0.34970 | 0.67691 0.59508 0.51326 0.43145 0.34966 |
| slow_cold | 2.4 pC | 0.67784 0.59578 0.51374 0.43169 0.34966 | 0.67782 0.59576 0.51371 0.43166 0.34961 |
| fast_hot | 0.6 pC | 0.64821 0.54861 0.44905 0.34954 0.25053 | 0.64819 0.54859 0.44903 0.34951 0.25050 |
| fast_hot | 2.4 pC | 0.64852 0.54856 0.44859 0.34864 0.24885 | 0.64852 0.54854 0.44858 0.34863 0.24882 |

Levels 0 to 2 were the same to 10 uV. At fast_hot the deck took 184 CPU s at 1e-16 against 21 s at 1e-15 (0.5 us step) in one range.

#### With settle opened at 1 ms

The model bench now opens settle in the 2.4 pC range's curve deck at 1 ms (`scripts/model.py`), so that deck runs 1.32 ms and the bound is 1.0 uV, against 1 % of a slow-range LSB (4.4 uV). The slow range's rows are four times as sensitive to a level as the 8-bit rows. For a while both ranges opened at 1 ms, and the comparison below was made then, on the circuits of 7b1f1ca, from the model bench's own decks with only the abstol line removed (levels 3 to 7 in V, and the largest difference over all eight levels). The 0.6 pC range's deck has since gone back to the harness's opening at 380 us, where its rest is the same to 1 uV, to save its 0.6 ms, so its rows below are of the longer deck:

| corner | range | levels at 1e-16 | levels at 1e-15 | largest difference (uV) |
|---|---|---|---|---|
| typ | 0.6 pC | 0.66434 0.57447 0.48466 0.39487 0.30507 | 0.66434 0.57446 0.48461 0.39478 0.30498 | 89 |
| typ | 2.4 pC | 0.66444 0.57430 0.48417 0.39404 0.30393 | 0.66444 0.57430 0.48417 0.39404 0.30392 | 3 |
| slow_cold | 0.6 pC | 0.67690 0.59506 0.51323 0.43141 0.34961 | 0.67690 0.59509 0.51326 0.43144 0.34964 | 35 |
| slow_cold | 2.4 pC | 0.67675 0.59469 0.51264 0.43058 0.34853 | 0.67675 0.59469 0.51267 0.43062 0.34857 | 39 |
| fast_hot | 0.6 pC | 0.64827 0.54870 0.44920 0.34967 0.25065 | 0.64827 0.54870 0.44915 0.34963 0.25060 | 48 |
| fast_hot | 2.4 pC | 0.64853 0.54857 0.44861 0.34871 0.24889 | 0.64853 0.54857 0.44861 0.34866 0.24885 | 48 |

The levels differ by up to 89 uV, far more than the bound. To see which setting is off, the typ 0.6 pC deck was also run at 5e-16 and 2e-16 and with a 0.1 us largest step at 1e-15. The 2e-16 run agreed with 1e-15 within 3 uV at every level, and so did the 0.1 us run (to the printed digit) and the 5e-16 run up to level 6. The steps between levels at 1e-15 fall smoothly (89.876, 89.854, 89.827 and 89.802 mV from level 3 on), where at 1e-16 they read 89.875, 89.810, 89.786 and 89.803 mV. We take the 1e-16 runs' differences to be their own round-off, which the kit notes describe at that setting near the 55 mOhm MIM resistors, and the deck keeps 1e-15. CPU seconds of one deck at 1e-16 were 813 and 347 at typ, 1288 and 207 at slow_cold and 610 and 386 at fast_hot (0.6 and 2.4 pC ranges), against about 120 at 1e-15, 220 at 5e-16 and 459 at 2e-16 for typ's 0.6 pC deck, all with up to nine simulations on eight cores.

The figures do not all come out the same. With the model part of the bench run again on each corner's own block runs (both decks opening at 1 ms) and with only the curves taken from the 1e-16 decks, the codes, the agreement and the lamp figures were the same (dc_loss_pct 0.8108 against 0.8109 at fast_hot), and the INL moved:

| corner | inl_lsb at 1e-15 / 1e-16 curves | slow_inl_lsb at 1e-15 / 1e-16 curves |
|---|---|---|
| typ | 0.220 / 0.217 | 0.267 / 0.381 |
| slow_cold | 0.230 / 0.205 | 0.146 / 0.200 |
| fast_hot | 0.233 / 0.208 | 0.419 / 0.335 |

So the model's slow-range INL carries about 0.1 LSB of numerical uncertainty from its transfer curves, a tenth of the row's limit, and the row is met with either set of curves.

### ota_open_loop

The OTA's gain bench has no fA node: the servo holds inn, and the core's DC elements are in a second pass of their own, which keeps 1e-16. Its loop pass runs at abstol 1e-12, because at 1e-16 it fell back to ngspice's transient operating point at random levels. Every level that converged at 1e-16 (typ all three, the ff, 1.08 V, 85 C crossing all three, slow_cold 0.80 and 0.55 V, fast_hot 0.80 V) gave the same gain to every printed digit.

### stability

The phase margin comes from an AC loop gain at the small-signal rest point (ground on vbase, as the noise bench), not from tones in a transient. On 1d2e1ee, before the OTA was widened, the two agreed within 0.1 degree at every corner (degrees, with C_S / unloaded):

| corner | range | AC | tones (CI run of dae435e) |
|---|---|---|---|
| typ | 0.6 pC | 82.26 / 76.98 | 82.19 / 76.93 |
| typ | 2.4 pC | 76.62 / 74.42 | 76.57 / 74.42 |
| slow_cold | 0.6 pC | 83.31 / 78.37 | 83.27 / 78.36 |
| slow_cold | 2.4 pC | 77.65 / 75.53 | 77.65 / 75.48 |
| fast_hot | 0.6 pC | 80.64 / 75.32 | 80.59 / 75.37 |
| fast_hot | 2.4 pC | 75.18 / 73.18 | 75.20 / 73.24 |

The tone deck stays as `stability_tones` in the design configuration `crossings/akepyr.toml`.
