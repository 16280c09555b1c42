# Design failures

Each entry is a failure met while building Akepyr: what was seen, why, and what was done.
Figures come from schematic simulations at the corner named.

## Charge amplifier

**Output at the rail at rest.** With a 40u/2u NMOS input pair at about 2 uA, vout rested at 1.06 V at typ instead of near vbase. The input device on `inn` draws about 1.25 pA of gate tunnelling current (tox about 2.2 nm), while the self-biased stack carries at most its Vgs = 0 current, about 11 to 17 fA at typ for a 0.15u/20u to 30u element. Gate-to-channel tunnelling grows with the channel charge, so the pair was moved to a short channel where it nearly cancels against the gate-to-drain overlap current.

**Stack nodes pulled to ground by the well diodes.** An isolbox stand-in for each element's n-well to substrate diode added about 4 pS through ngspice's gmin across each junction, about 3.2 pA at 0.8 V, at every corner. Lowering gmin stopped the operating point from converging. The diodes were taken out of the schematic and the case is open (signoff/pending). The kit model alone gives about 4.2 fA per 2.2 x 62 um well at typ and 8.65 pA at fast_hot, more than an element carries at fast_hot.

**Bias line vbn floating.** `ibc` gave 0.10 uA with vbn at 0.16 V because vbn and iref were separate nets. The reference became a stacked diode with vbn at the bottom device.

**Sink currents 43 % high.** Plain NMOS sinks gave 0.715 uA at 1.0 V drain against 0.5 uA at 0.14 V, from DIBL even at L = 4 um. Every sink is cascoded, and its cascode gate is the iref node, so every bottom device sees the reference's Vds. ibc and ibr are now within 0.7 % at all three corners.

**OTA gain 59 dB.** The 1 um NMOS cascode had a gm/gds of about 22 and the mirror was in triode with vcn too low. The cascodes became 32u/4u, the mirror 32u/16u, and the vcn diode was resized.

**`ddnwpsub` rejected by the sign-off tool.** It is not in the tool's device list. isolbox stood in, with its p-well pin shorted to its n-well.

**No operating point for chains of POhm nodes (v3 DC path).** With `gmin=1e-18 abstol=1e-16`, every deck that held the six-element stack, the well ladder or both fell back to ngspice's transient operating point at typ and slow_cold, and some ended with NaN node voltages. A bare chain of four 0.15u/32u thin-oxide elements with every end tied to 0.8 V failed the same way, while three elements or 8u devices converged at typ. The thin-oxide PSP cards compute the gate current in steps of 2^-51 A for a 4.8 um2 gate, growing with gate area (7e-15 A for 48 um2), so a floating gate node carries a KCL error larger than abstol and Newton never settles. Tried without success: abstol from 1e-14 down to 1e-22, vntol to 1e-2, reltol 1e-2 and 1e-6, itl1 up to 10000, pivtol 1e-30, pivrel 1e-3, KLU, .nodeset at the exact solution, and a DC temperature sweep from a converged temperature. The ladder became short thin-oxide devices (0.5u/1u, 0.5 um2 of gate), the stack became thick oxide (sg13_hv_pmos 0.3u/2u, no gate-current model), and the small-signal decks start the stack and ladder nodes at vbase with .nodeset. The operating point is then found by source stepping at typ and directly at fast_hot. At slow_cold, where every channel conductance is near the model's 1e-15 S floor, even a two-element chain of either oxide found none, so the small-signal benches give no value there (signoff/pending). The transient decks start from a ramped supply with settle high, so their first point is the all-zero one.

**Last ladder well floating.** The first v3 netlist put the ladder's wells on the nodes between its elements, which left w6 tied only to the wells of element 6 and to its diode. The ladder's middle nodes are now the wells.

**Ladder wells sagging at fast_hot.** With a 4.5u/32u ladder and 16 x 34 um wells, the well diodes pulled the ladder's middle nodes 60 to 70 mV below vbase at rest, which forward-biased the stack's junctions and drew 1.1 pA from in. A stronger ladder (4.5u/8u) gave 0.14 to 0.2 pA, and the short 0.5u/1u ladder with smaller wells gives about 0.1 pA (operating point of the core alone, ends at 0.8 V).

**Stack bypass capacitors made the droop negative.** Six 37 fF MIM units across the stack elements spread the step evenly, but as the well ladder settled over the following millisecond its wells coupled charge through the stack into in: the 0.6 pC range read -0.94 % at fast_hot. They were removed.

**Thin-oxide stack too leaky at 12 um.** A 0.15u/12u stack drooped 0.56 % in the 0.6 pC range at fast_hot. The thick-oxide 0.3u/2u element carries 0.6 pA at 75 mV at fast_hot, a third of the 0.15u/40u thin-oxide one.

**Settle T's thick-oxide device too conductive when open.** At fast_hot a 0.5u/1u device had 0.35 of the stack's conductance at rest against the target of 0.05. At 0.3u/8u it has 0.056, and 0.3u/12u gave the same, because the device then sits at the 1e-15 S that the PSP cards put across every channel; 0.3u/8u stays, since it closes faster (7.3 MOhm at slow_cold, 43 us on 5.9 pF).

**Amplifier benches reading an unsettled rest point.** With settle opening 40 us after the ramp, the 2.4 pC range rested 46 mV above vbase at fast_hot, because the closed T had not yet discharged C_F. The benches hold settle for 230 us after the ramp, about five time constants at slow_cold.

**Stack element voltage at the end of the millisecond.** After a full-scale step the droop bench reads 94 mV on the worst element at fast_hot 1 ms later, but 680 mV at typ: there the well ladder needs far longer than a millisecond to follow the step, so the out-end element still holds most of it. The static split is measured by `element_static`, which holds the step for 3000 s.

**Trapezoidal current ringing in the static element bench.** With trap and 1 kOhm source resistances the current of the source on in read about 2e4 pA, alternating in sign from one time point to the next, long after the step. At steps of seconds the trapezoidal rule leaves the nanosecond time constant behind each 1 kOhm undamped. The static bench uses gear, which reads 0.52 pA at fast_hot and 3.4 fA at typ and still takes steps of up to 2 s.

**Element readings 10 us after the step reading the rest value.** `meas ... at=$&t` put the reading at 1000 s instead of 1000.000011 s, because `$&` prints a vector with six digits. The bench writes its reading times out in the control block.

**Stack nodes wandering at slow_cold.** In the static bench the POhm nodes move by 0.3 to 2 mV per time point and up to 10 mV peak to peak over hundreds of seconds, with about 34 Newton iterations per time point. With reltol 1e-4 the run stopped at 197 s, and with 1e-5 at 44 us (time step too small). The bench keeps the default reltol and reads means over windows, and it prints nothing unless two late windows agree within 3 mV.

**Static split at slow_cold needing minutes of simulated time.** After the step the in-end element settles with about 300 s per time constant (71.6 mV 100 s after the step, 77.9 mV 2000 s after), so the bench holds rest for 500 s and full swing for 3000 s, about 7 minutes of CPU.

**Transient benches starting from the DC operating point.** A source with both a DC value and a PWL gives ngspice's transient its DC value at t = 0, so the amplifier benches started at full supply and then dropped to 0 V, and a 480 us gain run took over 20 minutes. The DC values are 0 in transient decks (dcop = 0).

**Droop deck taking 10 to 18 minutes.** Once the loop has settled with settle open, Newton needs about 40 iterations a time point and the time step stays far below its 0.5 us limit, with or without the detector pulse, the well diodes or a thick-oxide ladder. With abstol at 1e-15 the same 0.6 ms take 1.3 s instead of 170 s, so the cause is the current tolerance at the input node, which that node's rules fix at 1e-16. The deck stays as it is, with a 60-minute limit.

**Baseline deck stopping in the supply ramp at slow_cold.** In the 2.4 pC range the baseline transient stopped 10 us into the ramp with a time step too small at the first well diode, while the gain deck passed the same ramp at the same corner. The only difference was the print step (0.5 us against 0.1 us), from which ngspice takes its first time step. With 0.1 us the baseline deck passes, 801.45 mV at rest (extracted core).

**Time step collapsing once the amplifier sits still.** With gear at reltol 1e-4 (and at 1e-3) the transient took thousands of rejected steps once the loop had settled, with settle closed or open: 150 us of the gain deck took 108 s, and a slow_cold conversion about 20 minutes. With trapezoidal integration the same 430 us took 1 s and the conversion 3.5 minutes, with the same codes. The amplifier and channel decks use trap; the droop deck keeps its time step at 0.5 us, since at 1 us the well diodes stopped the ramp with a time step too small at slow_cold and typ.

**Round-off keeping Newton from settling the POhm nodes near 0.8 V.** Every node voltage carries a round-off of about 1e-16 of its value, and the PSP cards' internal series resistors turn that into aA-level errors at nodes that see only the 1e-15 S channel floor. A two-element thick-oxide chain at slow_cold found no operating point with its ends at 0.8 V and converged at once with them at 0 and 2 mV. The small-signal decks (noise, leak, ota_gain) now put the simulator's ground on vbase, with vssa at -0.8 V, and their node sets at 0.8 V were dropped or moved to 0 V. The noise operating point at typ is now found by dynamic gmin stepping (0.196 mV), where before it depended on the T's size. ota_gain kept ground on vssa while the core was schematic, because the shift made fast_hot fall back at two output levels there; with the extracted core it was the other way round (no operating point at typ with ground on vssa, every level at typ and fast_hot with ground on vbase and node sets at 0 V).

**Ground source in the transient decks.** A 0 V source from the bench's vss to ground stopped every transient deck 3 to 4 us into the supply ramp (time step too small at vss#branch), since that branch current crosses zero where its tolerance is abstol. amp.inc uses the source only for dcop = 1 and ties vss to ground through 1 mOhm in the transient decks (6 nV at the supply current); the gain figures are unchanged.

**Transient fallback invisible to a deck.** A deck cannot tell whether ngspice reached its operating point by DC analysis or by its transient fallback, and with ground on vbase the fallback's all-zero start sits at the rest level. The noise and ota_gain decks print their figures as `unconfirmed_*`, and `akepyr_meas.post confirm` passes them on only when run.log holds no line of the fallback.

**No small-signal operating point at slow_cold.** On the ss card at 1.08 V the whole amplifier converges down to -20 C. A walk in 1 C steps, each seeded with the previous solution as node sets, reaches -24 C, and a `dc temp` sweep -25.5 C; below that no method converges. Loosening reltol to 1e-2 or vntol to 1e-4, stepwise gmin (100 steps) and seeding at -40 C from an ideal-amplifier solution did not help. The same loop with an ideal gain-5000 amplifier converges at -40 C, as do the OTA alone and the core alone, so the obstacle is the real OTA in the loop with the stack. noise and ota_gain give no value at slow_cold (signoff/pending).

**OTA gain at slow_cold only at the rest level.** With the output held at 0.80 V (the stack at rest) the ota_gain operating point converges at slow_cold with the extracted core (72.72 dB), and at 0.55 and 0.30 V it does not, nor does a DC sweep of the level from 0.80 V, which failed at its first 10 mV step. A level run after a transient fallback also failed where it converged alone, and ngspice's errors voided the run's other levels, so the rest level has its own deck (`ota_gain_rest`), and the shared deck gives each level's operating point its own section of the log for `akepyr_meas.post confirm`.

**Series pair of thick-oxide devices in the settle T stopping the slow_cold ramp.** To halve the open T's floor conductance, the in-side device became two thick-oxide PMOS in series (0.3u/4u and 0.3u/8u, 10.9 MOhm closed at slow_cold). The leakage bench then gave a T-to-stack ratio of 0.0286 at fast_hot and 0.0105 at typ, and the extracted noise, ota_gain, fast_hot gain and baseline and slow_cold settle figures were unchanged. The extracted gain and baseline decks at slow_cold, though, stopped 16.67 us into the supply ramp with a time step too small at the first well diode. They stopped the same way with 8u/8u, 4u/12u and 6u/8u, with the node between the pair on a short Metal2 link instead of a track, and with only the second device added to the current extracted netlist, so the new node breaks the ramp, not the sizes. The leakage operating point also fell back to a transient one for 4u/4u, 6u/6u, 8u/4u and 12u/12u at fast_hot and for 2u/2u at typ, and on the schematic the slower closed pair left the 2.4 pC range about 10 mV above vbase when settle opened. The pair was taken out again, and the single 0.3u/8u device stays.

**'timestep too small' at a well diode in the supply ramp.** Two of 16 gain runs in mismatch at tt with bcs capacitors stopped at 58 to 59 us, and the droop deck at slow_cold stopped at 16.7 us once its abstol was 1e-15, each with "trouble with xdw1". With the 20 us ramp the closed settle T charges the detector's 20 pF at only 5 to 10 V/ms, so the OTA sat at its upper rail and pumped the first ladder well to 1.12 V. When in reached vbase, out fell by 0.4 V at once and left that well floating on reverse junctions, where Newton stalled. Replacing the isolbox by its ddnwpsub diode alone only moved the failure to that diode. The amplifier harness now ramps the supply over 150 us and opens settle at 380 us, and all 16 samples pass (gain ratio 3.984 to 3.990).

**A 0.26 mV step in the transfer curve at a looser abstol.** At abstol 1e-15 (and again at 5e-16) one level of the model's staircase came out 0.26 to 0.28 mV off the run at 1e-16, a different level at each corner. abstol is also the floor of the truncation-error test on every capacitor current, so the step grew to 0.5 us and the trapezoid crossed a 1 us pulse edge in two steps. With the largest step at 0.2 us every level lies within 50 uV of the run at 1e-16 at the three corners.

**No operating point for the leakage bench at slow_cold.** The bench read the current into in from a DC operating point, which ngspice does not find at slow_cold. A transient read 50 us after settle opens gave stack conductances far from rest, because the middle nodes had not settled. The bench now rests the core between sources for 500 s, as the static element bench does, and reads means over the last 100 s.

**OTA gain 46 to 48 dB after widening the folding sources.** Widened alone, the folding source became a 12:1 mirror of the bias unit and ran at 6 uA. The vbp unit and the vcn-line mirror in bias_gen were scaled with it (32u/4u in two 16 um fingers), so the 6:1 ratio holds.

**Folding source at 7.8 uA instead of 3 uA.** A single 32 um finger in bias_gen modelled much weaker than two of 16 um. Both sides use 16 um fingers.

**Folding source and cascode sharing the 0.28 V unevenly.** After the cascode was widened to 64u/2u the split at ff, 1.08 V, 85 C moved to 0.175 / 0.106 V. The vcp diode went from 4u/8u to 6u/8u (8u/8u overshot to 0.118 / 0.164 V), which gives 0.142 / 0.139 V and 67.8 dB at vout 0.80 V there, against 65.4 dB before.

**No operating point for the OTA's gain bench at slow_cold.** With the stack in the loop no DC method converged away from the rest level, and the core alone had none once out left vbase, with in at vbase or in = out and with node sets on the even split. The gain bench now loads the OTA with the inner C_F units and C_S, and bounds the core's DC conductance at out in a second pass from the first stack and ladder devices, the open range switch and the open settle device (middle nodes held through 1 GOhm, which converged at the 0.30 V level at slow_cold). The loop pass runs at abstol 1e-12: it has no fA node, since the servo holds inn, and at 1e-16 it fell back to a transient operating point at random levels. Every level that converged at 1e-16 gave the same figures to every printed digit.

**Stack split skewed by the long stack's wells.** With the stack at 0.3u/24u and the 0.5u/1u ladder, the element next to vbase reached 138 mV at full swing at fast_hot (its ladder element 147 mV). Each long well leaks about 10 pA to substrate at fast_hot, more than the short ladder could carry without shifting its nodes. A 1u/0.35u ladder gave 90.9 mV and the 2u/0.35u ladder gives 86.75 mV; 1u/1u, 2u/1u, 0.5u/0.5u, 1.5u/0.5u and 2u/0.5u were tried on the schematic.

**No noise or loop-gain figure at fast_hot with the long stack.** The small-signal benches refused their rest point: out sat 6.2 mV above vbase at the DC operating point, over the benches' 5 mV check. The sagging wells drew about 0.2 fA per junction through a stack twelve times more resistive. The 2u/0.35u ladder brings out to +1.21 mV; a 4u ladder overshoots to -2.6 mV.

**Rest output 146 mV high with slow devices at 85 C.** With ss devices, 1.08 V and 85 C the DC operating point of the amplifier put out 146 mV above vbase (row `rest_settled`, extracted core), and 31 mV at tt, 1.2 V and 85 C. The wells leak about 7.6 pA each to substrate at 85 C on every process corner, while the 2u/0.35u ladder's devices with zero gate drive carry 42 pA at 75 mV with ss devices against 633 pA with ff ones, so the wells sagged by up to 45 mV at rest. At 85 C the stack's junctions carry about as much as its channels, so its nodes follow their wells, and the loop lifted out until the ladder brought the well next to in back up to in. In scratch runs on the extracted netlist, wells held 5 mV below their elements moved the rest by 34 mV there, and a 4x wider ladder still gave +37 mV. A ladder wide enough to hold the wells within a few mV would have loaded the OTA with 4 to 17 nS at fast_hot, against its own 10 nS. The stack and the ladder now hang from outb, a copy of out made by a small unity-gain buffer (dc_buf), so the buffer carries the ladder's current, and the buffer's offset moves only the long-term rest, because the stack and its wells move together. Three details cost runs. The ladder drawn as 96 fingers of 4 um slowed the static element transient at slow_cold from 6 to over 60 minutes, and 24 fingers of 16 um were also slow, while 12 single fingers run as fast as before; fingers wider than about 16 um fall into a weaker model bin. At 16u/0.35u one operating point of 36 fell back to a transient one, and 16u/0.25u converged in all of them. A buffer with its pair cascoded to vbase had under 1.1 mV of offset but left operating points at -40 C unconverged, and with the cascodes on outb it stayed off through the supply ramp, so dc_buf is a plain five-transistor stage, whose offset is -3 to +7 mV at rest over the corners. In the CI run of e2596e6 the long-term rest moves by -10.4 to +21.2 mV from its typical value at -40, 27 and 85 C on each process corner, +21.2 mV with ss devices at 85 C (extracted core, row `rest_settled`).

**Stack rest windows no longer agreeing at slow_cold.** With the long stack the element bench's two rest windows (100 to 200 s and 400 to 500 s) differ by up to 12 mV at slow_cold, so the deck no longer prints the rest figures and the element voltage 10 us after the step there. The full-swing windows agree and both row figures print. A rest of 2000 s settles to within 1.7 mV but costs 682 CPU s, so the deck keeps its 500 s rest and the two figures are left out at slow_cold.

## Ramp generator

**1:1 NMOS mirror 7 to 30 % high over a 0.3 to 0.8 V drain.** Long NMOS devices have a very low threshold here (Vgs 0.09 V at fast_hot) and lose about 5 % of current per 100 mV of drain in weak inversion. The units became 0.3u/30u in moderate inversion with a stacked-diode cascode on every leg (error now within 0.2 %).

**Output resistance 36 GOhm at fast_hot.** The 2u/2u output cascode's gate-drain tunnelling changes as the ramp rises. A 0.3u/2u cascode gives 208 GOhm with the reset switch.

**Diode-side cascode in triode at fast_hot (64 mV across it).** The mirror units' Vsg was too low for the set drain voltage. Mirror units became 0.5u/40u and the bias diode 0.3u/30u, leaving 0.11 V.

**Slope 578 V/s at typ with a 9/1000 ratio.** The loaded ramp node holds 23.5 units, not 24. The ratio became 5/17 x 3/10 x 1/10 (4.41 nA), 567 V/s.

**Reset switch leaking 5.7 pA at fast_hot with L = 0.5 um.** Long NMOS have the lower threshold. A 0.5u/0.13u switch leaks 1.25 pA.

**Ramp current low at fast_hot with long mirror units.** Units longer than needed for matching lost up to 3.5 % of I_RAMP at fast_hot through gate tunnelling, and a 1u/120u final unit gave 4.31 nA against the 4.344 nA limit. The final units stop at 3u/60u and the first mirror's at 2u/30u; units narrower than about 2 um matched poorly because the kit draws a fixed width error on every device.

## Comparator

**Wide single-finger PMOS with a higher Vgs than a narrower one.** A 40u/2u single finger showed 0.49 V against 0.41 V for 20u at ss and -40 C. Wide devices are split into fingers of 10 um or less.

**Reset switch leaking 1.6 pA at fast_hot with L = 1 um.** Minimum length gives 0.3 pA.

**Trip error growing with the sample level (6.5 mV span at typ with a 40u/1u pair).** Gate tunnelling of the PMOS pair charges Y and discharges X during the conversion. The pair was cut to 12u/2u, which gives a 3.6 mV span at typ and 14.9 mV at fast_hot. Still open (signoff/pending).

**Supply current 3.0 uA at fast_hot.** With X = Y during reset, out2 rests mid-rail and the short output inverter conducted. Inverter lengths of 2 um bring it to 1.4 uA.

**Offset about -4 mV at fast_hot.** The out1 level at which stage 2 trips did not match the mirror node. The stage-2 NMOS now has the mirror's W/L.

**Trip-error spread from pair tunnelling, fixed.** The 12u/2u PMOS pair spread the trip error by 3.6 mV at typ and 14.9 mV at fast_hot. Stage 1 is now a PMOS source follower on each of X and Y at its own fixed current of about 24 nA, so both gates tunnel alike and the difference cancels at the trip; a second-stage NMOS pair does the comparison. The spread is 0.28 / 0.11 / 0.68 mV (typ / slow_cold / fast_hot, comp_trip bench, schematic).

**comp_trip never finishing at slow_cold.** With abstol 1e-16 the slow_cold transient ran past signoff's 30 minutes, and single PMOS devices with every node driven by a source failed their operating point. The comparator bench does not touch in, so it sets abstol 1e-15 in its own options and finishes in seconds; the old comparator gave the same figures with either setting.

**Comparator bench reaching its operating point through the transient fallback at fast_hot.** gmin stepping and source stepping both failed, and ngspice took a transient operating point (signoff noted it in the CI run). The bench's sources now start at 0 and ramp over 20 us with the supply, so the operating point is the all-zero one; the trip-error spread is unchanged (0.68 / 0.28 / 0.10 mV at fast_hot / typ / slow_cold).

**Second-stage pair out of headroom at slow_cold.** The followers lift the signal to 0.89 V, which left the first NMOS pair tried with 0.02 V across it and a trip error rising to 27 mV at the top sample level. A long NMOS pair and a wide PMOS mirror in weak inversion leave about 0.1 V, which is thin.

**Slow follower settling.** At 10 nA a follower was still settling after the sample step, which read as 0.4 mV of hold drift. They run at 24 nA.

**Comparator pair squeezed at slow_cold.** With an 8u/32u pair and a 32u/8u mirror there was no trip at X = 0.48 V at slow_cold: the longer mirror's higher threshold put the pair in triode (Vds 0.03 V). The mirror keeps L = 4 um, in fingers of at most 16 um, because a 48 um finger modelled with a threshold of 0.54 V.

**Follower slewing after the plate moved.** A large stage-2 pair on 21 nA followers made sx slew for about 25 us after S moved, and X read 7 to 10 mV off during the hold. The followers run at 80 nA.

**Trip-error spread growing with follower area.** At fast_hot the spread over the sample levels was 0.68 mV with 1u/3u followers, 1.34 mV with 4u/3u and 2.85 mV with 8u/6u, from gate current that depends on the X level. The followers are 5u/4u (1.62 mV) with their drains on an NMOS diode, which took about 0.25 mV off the spread.

## Whole channel

**vout creeping up by 3 mV/ms after the first charge step.** Codes fell by about 1.7 LSB a frame, so a 90 % step read 224 instead of 230 and the ripple bench read 14 LSB of shift that was not ripple. The block alone behaved once a floating probe node was removed, and the drift went away with ideal capacitors, with zero-volt probes on the input, or with the solver's pivot threshold raised from 1e-3 to 0.9. No tolerance setting (reltol, abstol, vntol, chgtol, trtol) changed it. Each cap_cmim has 55 mOhm in series with its top plate, so the matrix holds 18 S beside fA-level device conductances, and the sparse solver's round-off put a few pA into the amplifier input. Every simulation now runs with `pivrel=0.9` (the `[spice]` options of the sign-off configuration).

**Capacitor plates swapped on the input.** With the top plates on `in`, the operating point fell back to a transient one and the currents at `in` failed to balance by about 20 fA, for the same 18 S reason. The bank now has its bottom plates on `in`. The plan routes `in` on the top plate, so the drawn bank must settle this.

**Operating point not found with the logic in d_cosim.** The logic's flops are all 0 at the operating point, before any reset edge, so az is low and the comparator inputs X and Y are held by capacitors only. The decks set rshunt to 1e16 Ohm, which leaks 0.08 fA at 0.8 V.

**vlnggen writing `.so`.** The script names its library after a `.v` source and finds none among `.sv` files. The Makefile renames the library.

**Whole-channel operating point through the transient fallback.** The channel decks ramp vdda from 0 but held vbase, vrst and iref at their values, so at t = 0 the core saw 0.8 V on its POhm nodes with no supply and ngspice fell back to a transient operating point. The bench levels now ramp with the supply.

**Looser tolerances barely helped the whole-channel decks.** convert_mid at typ took 248 CPU s at abstol 1e-16, 142 s at 1e-15 and 140 s at 1e-14, always about 86,000 time points with the same codes; KLU took 274 s. About 30 points of every clock period come from the restart of the time step at the clock's 2 ns edges, so the cost follows the frames simulated.

**The clock's edges set the cost of a conversion.** With the clock as a 2 ns pulse through 1 kOhm, each edge is a pair of breakpoints, after which ngspice cuts the step to 0.16 ns and doubles it back, about 36 points a clock period. A 3 ms run took 95 CPU s at typ, of which a run with the clock as an event source (XSPICE d_osc into the logic) needed 13 s, with the same code. The clock drives no analog node, so the decks now use the event source, with the largest step at 250 ns for the analog nodes; at 1 us the vbase ripple bench had read one phase 1 LSB low.

**A second run starting a frame late.** With the event clock starting high (init_phase 180 or 179.862), the bridges from the logic stayed at 0 V through the first frame of a deck's second transient, after its `reset`, so the settle bench counted one frame too few for the power-up in the 0.6 pC range. A clock that starts low does not do this; init_phase 180.04 puts the rising edges 0.35 ns before each multiple of the period, within 2 ns of the analog pulse's.

**Gmin-stepping warnings read as errors.** At fast_hot, after the OTA's folding sources were widened, the noise deck's operating point came from source stepping after both gmin-stepping methods gave up, and the model bench rejected the log for the word "failed". Those two warnings are now passed over; a fallback to the transient operating point is still caught by `akepyr_meas.post confirm`.

## Layout

**Port labels beside the rails.** Extraction found no label for vdda and vssa. They are placed on the Metal1 rails.

**Gate-to-tap spacing (pSD.i, pSD.i1, pSD.j).** With one gate contact the generator puts the guard ring closer to the bare gate end than 0.30 um (0.40 um for thick oxide). The script sets the generator's diffusion-to-gate spacing to 0.25 and 0.35 um.

**Gate via along the whole gate (M1.b, M2.b).** With a full-length gate via the gate's Metal1 and Metal2 came within 0.1 um of the source and drain contacts. The gate via covers 20 % of the gate.

**Latch-up spacing (LU.a).** One tap at the end of a long well left P+ about 60 um from it. Each well has a tap strip along its length.

**Narrow switches (M2.b, M2.c1).** The generator's source and drain via pads sat 0.06 to 0.12 um from the gate's. The script draws its own Via1 at the far end of each contact and extends Metal2 past it.

**Extracted core too slow to simulate.** With the drawn core every amplifier transient ran far longer than with the schematic (gain at slow_cold over 26 CPU minutes against 10 s), and the channel rows had to stay on the schematic. The cause was the dummy ring: twenty cap_cmim units with both plates on vbase, each a 55 mOhm loop on a node fed through 1 kOhm. Once the loop had settled, Newton needed about 28 iterations a time point there and the time step fell to 1e-12 s (15 us of the 2.4 pC gain deck took 2.5 minutes). Dropping the wiring capacitance or the layout flag pre_layout=0 did not help, and a tighter vntol (1e-9) only mended the 0.6 pC range. With the dummies on vssa the extracted gain deck runs in 10 s at slow_cold. The dummy ring is now tied to a substrate tap beside the bank; DRC, LVS and the bank ratio are unchanged.

**Latch-up spacing on the long stack wells (LU.a).** With 0.3u/24u stack devices the wells grew to about 50 um and P+ lay up to 45 um from the tap. Each well has two more taps, in bays of the ladder row under the stack's middle and far end.

**Metal2 spacing beside the short ladder (M2.b).** The 0.35 um ladder gates brought the gate via's Metal2 too close to the source and drain pads. The gates reach the middle node through a strip along the gate contacts and one drop.

## Model and logic

**Model unable to read code 0.** The first transfer-curve deck started at the rest point, and the model holds a table at its end values, so a negative charge still gave vout at rest. With the comparator's trip error of about 2.6 mV at typ, the lowest code the model could give was 1 or 2, and the INL sweep never found code 0. The curve deck now takes 0.1 of full scale out of `in` first, so the table runs from -0.1 to 1.1 of full scale.

**Transfer-curve staircase taking three minutes.** Twelve steps of a tenth of full scale, 40 us apart, took 174 s at typ for both ranges, because each step leaves the loop settling on the stack's POhm nodes. Eight points (0.1 of full scale down, then steps of 0.2) take about 80 s, and interpolated they lie within 0.02 mV (0.01 LSB) of the twelve-point curve at typ.

**Channel deck run without its logic.** The model bench ran the whole-channel deck with `channel.inc` included by path. ngspice does not expand `$ROOT` inside the quoted d_cosim path of an included file, so the library failed to load while the transient still ran. The bench pastes the bench includes into its decks before it replaces `$ROOT`, and a log line with "failed" fails the run.

**A deck title read as an error.** The command benches reject a log that names an error, and ngspice echoes the title line, so "comparator trip error along the ramp" failed the run. The check skips the echoed title.

**Carriage return read as the letter r in Icarus.** The model's parameter reader compared characters with `"\r"`, and Icarus 13 takes that literal as "r", so words were cut at every r ("cu" for curve_lo_q_pc) and the file was refused on line 6. Blanks and newlines are compared by character code.

**Draw order differing between simulators.** With two calls of the uniform generator in one expression, Icarus and Verilator drew them in opposite orders, so one seed gave two noise sequences. Each draw is its own statement, and the two simulators give the same codes with noise on.

**Verilator's `$sscanf` returning -1 after a full match.** With a trailing `%s` that finds nothing, Verilator 5.046 returns -1 where Icarus returns 2, which made the sweep refuse every line. The sweep counts the words on a line itself and reads two fields.

**INL of an ideal converter reading 0.25 LSB.** With 0.1 LSB rms of model noise and 9 inputs an LSB, each transition found by counting carries about 0.08 LSB rms (the Cramér-Rao limit for one sweep at that density), and after the endpoint fit the worst of 255 codes lay between 0.21 and 0.33 LSB over 40 seeds. The model bench sweeps 40 inputs an LSB, which brings that floor to about 0.1 LSB.

**The option listing read as an error.** After the decks began to print the options in force, the model bench rejected its convert_mid run: the listing's heading "Truncation error correction:" names an error. The bench's log scan passes over that heading line.

**The vbase bench's AC run without an operating point at slow_cold.** A separate AC source in series with vbase's 1 kOhm added a node, and the operating point no longer converged. The AC drive now sits on vbase's own source, so the DC netlist is the noise bench's.

**A change of range on a frame's last clock held settle a third frame.** The range branch of the settle counter loaded three frames on that clock without the end-of-frame count, so one valid conversion was lost. It now loads two frames on the last clock, as the zero branch does, and the directed test checks that clock.

**Verilator refusing the generated parameters.** A table named `ramp_rise_v` clashed with the model's output port of that name. The table is `ramp_v`.

**Icarus and array parameters.** Icarus has no unpacked array parameters and stopped on an assertion when a fixed table was passed to a task's open-array argument. The tables in the generated include are variables set at declaration, and the ascending check is a macro.

**Discharge deck stopping on the supply ramp.** Built on the amplifier harness with its ramped supply, the 0.5 s deck stopped with "timestep too small" at a well diode whenever its largest step was over 1 us, because ngspice ties the smallest step to the largest and the ramp needed about 1e-17 s there. The deck has steady sources and starts from the rest operating point, confirmed as a DC one.

**Lamp figure over 1 % at fast_hot, three attempts.** The lamp bench's largest code error in the heating halves is 1.17 % of full scale at fast_hot (3 LSB), against 0.78 % at typ and slow_cold.
1. With the stack at 0.3u/2u (tau 1.17 s at fast_hot) it was 12.1 %, the DC path's loss over a 250 ms heating half.
2. With the stack at 0.3u/24u (tau 19.5 s, 32 fA at full swing) it is 1.17 %, and the same with the discharge table measured over the whole swing.
3. With the DC path taken out of the model (the discharge table of attempt 2 set to zero, fast_hot tables otherwise unchanged; a scratch run on 4c90e33) it is still 1.17 %, so no longer stack can meet the row.

The errors at fast_hot average +2.4 LSB at low codes and +0.3 LSB near code 200 in the 0.6 pC range (+1.5 and -0.2 LSB at typ). The offset is the rest output, 2.4 mV below vbase after settle opens, plus the comparator's trip delay, 2.7 mV at the ramp's slope at low levels. The fall is the gain error of about -1 %, the ramp's swing in 256 clocks against the amplifier's full-scale swing. With 0.29 LSB rms of noise on each sample and the floor of the ideal code, the worst of about 1000 codes reaches 3 LSB. With the DC path of attempt 2 the errors at fast_hot run from -2 to +3 LSB, so taking one clock off every code for the comparator's delay (worked out from the codes of that run, not simulated) would give -3 to +2 and still miss. The row stays open (signoff/pending); it needs the offset and the gain error corrected in the conversion.

**Icarus stopping on the logic bench's tables.** The slow-range checks first kept their expected codes in unpacked array parameters, which Icarus does not take. The bench works them out with functions over the ends of each table instead.

**Tasks with `ref` ports.** Icarus refused a checking task whose arguments were `ref` ports. The task takes its values as inputs and returns what it finds.

**Verilator's IMPLICITSTATIC warning.** A variable with an initial value inside a task of the logic bench is static by default, and Verilator stopped on the warning. The bench's tasks are `automatic`.

**A sweep point on a code transition.** A model sweep point that fell exactly on a transition read code 511 in one mode and 512 in the other, depending on the draw. The sweep grid is offset by half a step from the transitions of an ideal converter.

**Flow constraints without zero.** The flow's SDC gave input delay and driving cell to rst_n, range and comp but never to zero, which came with the v4 logic, so zero's path to its synchroniser was left unconstrained. zero and slow are now in that list, and the flow has no violation.

**Trial runs of a planted bug sharing one copy.** While the slow-range fault was tried out, two runs started at once on one scratch copy of the tree applied their patches to the same files, and one run judged the other's bug. Each trial now gets its own copy.

**Ramp output resistance lost to the steering switches.** With the four quarter units and their steering pair, the output resistance at fast_hot fell from 213 to 91 GOhm in the 8-bit range and read 210 GOhm in the slow range, because the off currents of the reset switch (1.43 pA over the 0.25 to 0.80 V sweep), of the off steering switch (0.71 pA) and of the first quarter unit's cascode (0.54 pA) all move with the ramp. The reset switch is now 0.15u wide, which gives 111 and 312 GOhm and still resets C_RAMP to vrst within 1 us at slow_cold.

**The mismatch deck losing its first figure.** In `ramp_match` the second `op`, in the slow range, opens a new plot, and the 8-bit current of the first was gone when the ratio was formed. The deck keeps the first result in a variable.

**Comparator trip error spreading at the slow slope.** At the slow range's quarter slope the trip-error spread over sample levels was 3.76 mV at fast_hot (1.62 mV at the 8-bit slope). Both followers' drains sat on one fixed diode node, so the ramping Y gate's gate-drain voltage, and its tunnelling, changed with the level while the X gate's stayed fixed, and the slow ramp's longer run let the difference grow. Each follower's drain now sits on its own PMOS cascode whose gate is level-shifted from the follower's source, and the spread at fast_hot is 0.70 mV at the slow slope and 0.85 mV at the 8-bit slope.

**comp_trip at abstol 1e-16 at slow_cold.** Both the old and the new comparator were still in the first transient after 30 minutes at slow_cold, so that corner has no comparison with 1e-16. The deck keeps 1e-15, which has no amplifier input node, and the comparison stands at typ and fast_hot.

**Model and transistors 3 LSB apart in the slow range.** At slow_cold the model read 505 for the slow range's mid-scale charge in the 2.4 pC range and the transistors 508, while the 0.6 pC range agreed (507). The model's rest output came from the amplifier harness, which opens settle 230 us after its supply ramp, and there the closed T had not yet brought the 2.4 pC range (5.9 pF on the T at slow_cold) to rest: it opened 1.1 mV high, where the chip holds settle for two frames and opens at rest. In the 8-bit range that is under an LSB and the codes agreed. The 2.4 pC range's curve deck now opens settle at 1 ms, where the rest is the same as at 2 ms to 1 uV. The 0.6 pC range was already at rest at 380 us.
