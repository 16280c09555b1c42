# Simulator tolerances

Every simulation runs with `gmin=1e-18 abstol=1e-16 pivrel=0.9`, the `[spice]` options of the sign-off configuration, because the amplifier input is a fA node held by a POhm path. A transient deck may loosen abstol in its own `.options` when two things hold:

- its error bound, abstol times the simulated time of one transient over C_F (1.33 pF in the 0.6 pC range), is under 1 % of the limit of its row, and
- a run at abstol 1e-16 gives the same figures at every corner its rows use (typ only for rows that the specification states at typ).

Operating points and small-signal benches on `in` keep 1e-16. Every deck below prints the options in force with `option` after its first transient, so each run log shows the abstol it ran with. The error bound is a charge, so we compare it with the limit as a voltage on C_F. One LSB in the 0.6 pC range is 1.76 mV, and 5 % of full scale is 22.5 mV.

## Whole-channel decks

The whole-channel decks (the channel with its logic in d_cosim through Verilator) run at abstol 1e-15 with a largest time step of 1 us and `method=trap`. Most of their time points come from the 2 ns clock edges, which restart the step, so the number of frames simulated sets the cost and the tolerance changes it little.

| deck | rows | longest transient | error bound at 1e-15 | 1 % of the limit |
|---|---|---|---|---|
| convert_mid | convert_corners, convert_mismatch, convert_full_scale_mismatch | 4.07 ms (two runs) | 3.1 uV | 0.23 mV |
| convert | convert_typ | 11.07 ms | 8.3 uV | 0.23 mV |
| ripple | supply_ripple | 12.07 ms | 9.1 uV | 18 uV (1 LSB) |
| power | power | 3.03 ms | 2.3 uV, and 1.2 fW of supply power | 0.4 uW |
| settle | settle_power_up, settle_range | 9.19 ms (and 4.19 ms) | 6.9 uV | 18 uV (the 1 LSB settling band) |

The comparison below was run on revision 2f22919. Blocks are schematics except ca_core, which is its extracted layout (capacitance only). The 1e-16 runs used a scratch copy of each deck in which only the abstol line was changed, and every run used `signoff sim` at one corner with no mismatch samples. CPU seconds are user plus system time of that command on one core, the extraction of ca_core included (under 1 s). They were taken on a shared machine under full load, so they vary by several percent from run to run.

### convert_mid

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

### convert (typ only)

| corner | abstol | CPU s | lo_10 | lo_50 | lo_90 | hi_10 | hi_50 | hi_90 | err_pct |
|---|---|---|---|---|---|---|---|---|---|
| typ | 1e-16 | 220 | 27 | 128 | 229 | 27 | 128 | 230 | 0.5469 |
| typ | 1e-15 | 193 | 27 | 128 | 229 | 27 | 128 | 230 | 0.5469 |

### ripple

The code was the same in all ten frames of each run (the two unrippled references and the eight phases).

| corner | abstol | CPU s | code in every frame | code_shift_lsb | drift_lsb |
|---|---|---|---|---|---|
| typ | 1e-16 | 229 | 128 | 0 | 0 |
| typ | 1e-15 | 214 | 128 | 0 | 0 |
| slow_cold | 1e-16 | 266 | 129 | 0 | 0 |
| slow_cold | 1e-15 | 240 | 129 | 0 | 0 |
| fast_hot | 1e-16 | 226 | 128 | 0 | 0 |
| fast_hot | 1e-15 | 202 | 128 | 0 | 0 |

### power (typ only)

| corner | abstol | CPU s | idd_avg | vdda_uw |
|---|---|---|---|---|
| typ | 1e-16 | 62 | -10.119 uA | 12.143 |
| typ | 1e-15 | 62 | -10.119 uA | 12.143 |

### settle

| corner | abstol | CPU s | frames_power_up_hi | frames_power_up_lo | frames_range | final codes |
|---|---|---|---|---|---|---|
| typ | 1e-16 | 254 | 2 | 2 | 3 | 128 |
| typ | 1e-15 | 255 | 2 | 2 | 3 | 128 |
| slow_cold | 1e-16 | 362 | 2 | 2 | 3 | 129 |
| slow_cold | 1e-15 | 314 | 2 | 2 | 3 | 129 |
| fast_hot | 1e-16 | 243 | 2 | 2 | 3 | 128 |
| fast_hot | 1e-15 | 235 | 2 | 2 | 3 | 128 |

### Cost against the earlier decks

The decks before this change ran at abstol 1e-16 with a largest step of 250 ns (revision e0d6289). convert_mid then converted one mid-scale step in each range with a change of range in the middle, 7 frames against the 8 it runs now. The runs below are at typ, on the same machine and in the same way as above.

| deck | CPU s before | CPU s now (1e-15, 1 us) | figures before |
|---|---|---|---|
| convert_mid | 198 | 158 | codes 128 and 128, err_pct 0 |
| convert | 326 | 193 | the same codes and err_pct as now |
| ripple | 368 | 214 | the same codes as now |
| power | 99 | 62 | 12.143 uW |
| settle | 417 | 255 | the same frames and codes as now |

The model bench runs convert_mid as well, with the same options, and took 449 CPU s at typ in all.

## Amplifier decks

| deck | abstol | error bound | comparison at 1e-16 |
|---|---|---|---|
| droop | 1e-15 | 1e-15 A x 1.45 ms / 1.33 pF = 1.1 uV, against 1 % of the limit (18 uV) | not yet recorded |
