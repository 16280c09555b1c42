"""Figures of the whole-channel decks, run by signoff after each deck.

    python3 -m akepyr_meas.post convert    worst code error of the planned steps (err_pct)
    python3 -m akepyr_meas.post convert_mid
                                           worst code error of the mid-scale steps (err_pct) and
                                           of the 90 % steps (err_fs_pct), over every run
    python3 -m akepyr_meas.post ripple     largest code shift against the unrippled step, and the
                                           drift of the unrippled step over the run
    python3 -m akepyr_meas.post settle     frames until the code settles after each event, the
                                           worse of the two power-ups, and the code that a zero
                                           cleared
    python3 -m akepyr_meas.post slow       worst code error of the mid-scale charge in the 8-bit
                                           (err_pct) and the slow range (slow_err_pct), and the
                                           frames after the change to the slow range
    python3 -m akepyr_meas.post stability  phase margin and crossover of each loop-gain run
    python3 -m akepyr_meas.post confirm    the small-signal figures, once the log shows that every
                                           operating point came from ngspice's DC analysis
"""

import os
import re
import sys
from pathlib import Path

from .codes import CODE_BITS, FULL_CODE, conversion_after, conversions, error_pct, ideal_code, worst
from .loop import PLAN as LOOP_PLAN, loop_figures, read_loop_plan
from .plan import read_plan
from .spice import named_values
from .waveforms import WaveformError, read_wrdata

FULL_SCALE_PC = {0: 0.6, 1: 2.4}
WAVEFORMS = "channel.dat"
PLAN = "plan.txt"
SIGNALS = ["ramp_rst", "az", "valid"] + CODE_BITS


def load(folder, number=1):
    """Waveforms and plan of one transient: channel.dat and plan.txt for the first, channel_2.dat
    and plan_2.txt for the second and so on."""
    if number == 1:
        return read_wrdata(folder / WAVEFORMS, SIGNALS), read_plan(folder / PLAN)
    return (read_wrdata(folder / f"channel_{number}.dat", SIGNALS),
            read_plan(folder / f"plan_{number}.txt"))


def logic_high():
    value = os.environ.get("SIGNOFF_VDDD")
    if value is None:
        raise WaveformError("SIGNOFF_VDDD is not set")
    return float(value)


def step_figures(found, step, figures, full_code=FULL_CODE):
    """Code and valid of the conversion after step into figures, and its error in % of full
    scale (100 when the code is not valid), in full_code codes (1024 in the slow range)."""
    conversion = conversion_after(found, step.time)
    ideal = ideal_code(step.charge_pc, FULL_SCALE_PC[step.range], full_code)
    figures[f"code_{step.tag}"] = conversion.code
    figures[f"valid_{step.tag}"] = int(conversion.valid)
    return error_pct(conversion.code, ideal, full_code) if conversion.valid else 100.0


def group_figures(errors, groups, figures):
    """Each group's figure into figures: the worst error of its steps, all of which must be
    there."""
    for name, tags in groups.items():
        missing = [tag for tag in tags if tag not in errors]
        if missing:
            raise WaveformError(f"no step '{missing[0]}' for {name}")
        figures[name] = worst(errors[tag] for tag in tags)


def convert_figures(waves, steps, high):
    found = conversions(waves, high)
    figures = {}
    errors = [step_figures(found, step, figures) for step in steps]
    figures["err_pct"] = worst(errors)
    return figures


# The mid-scale steps alone set err_pct, which the locked rows judge; the 90 % steps set their own
# figure.
CONVERT_MID_GROUPS = {"err_pct": ("lo_50", "hi_50"), "err_fs_pct": ("lo_90", "hi_90")}


def convert_mid_figures(runs, high):
    """Every step of every run, each tag once; each group's figure is the worst error of its
    steps, all of which must be there."""
    figures = {}
    errors = {}
    for waves, steps in runs:
        found = conversions(waves, high)
        for step in steps:
            if step.tag in errors:
                raise WaveformError(f"step '{step.tag}' appears twice")
            errors[step.tag] = step_figures(found, step, figures)
    group_figures(errors, CONVERT_MID_GROUPS, figures)
    return figures


def ripple_figures(waves, steps, high):
    found = conversions(waves, high)
    codes = {}
    for step in steps:
        conversion = conversion_after(found, step.time)
        if not conversion.valid:
            raise WaveformError(f"conversion '{step.tag}' is not valid")
        codes[step.tag] = conversion.code
    rippled = {tag: code for tag, code in codes.items() if tag not in ("ref", "ref_end")}
    if "ref" not in codes or "ref_end" not in codes or not rippled:
        raise WaveformError("the ripple plan needs 'ref' and 'ref_end' steps and at least one rippled step")
    figures = {f"code_{tag}": code for tag, code in codes.items()}
    figures["code_shift_lsb"] = abs(worst(code - codes["ref"] for code in rippled.values()))
    figures["drift_lsb"] = codes["ref_end"] - codes["ref"]
    return figures


# The slow deck: steps tagged slow_* are read in the slow range's 1024 codes, the others in the
# 8-bit range's 256, and the step tagged mode is the change to the slow range.
SLOW_CODES = 1024
SLOW_PREFIX = "slow_"
MODE_EVENT = "mode"
SLOW_GROUPS = {"err_pct": ("lo_50", "hi_50"), "slow_err_pct": ("slow_lo_50", "slow_hi_50")}


def slow_figures(runs, high):
    """Worst code error of the mid-scale charge in each mode over both runs, and the frames from
    the change to the slow range until the code holds, counted from the frame that saw it."""
    figures = {}
    errors = {}
    for waves, steps in runs:
        found = conversions(waves, high)
        for step in steps:
            if step.tag in errors or f"frames_{step.tag}" in figures:
                raise WaveformError(f"step '{step.tag}' appears twice")
            if step.tag == MODE_EVENT:
                frames, final = event_frames(found, step, float("inf"))
                figures[f"frames_{step.tag}"] = frames
                figures[f"final_code_{step.tag}"] = final
            elif step.tag.startswith(SLOW_PREFIX):
                errors[step.tag] = step_figures(found, step, figures, SLOW_CODES)
            else:
                errors[step.tag] = step_figures(found, step, figures)
    if f"frames_{MODE_EVENT}" not in figures:
        raise WaveformError(f"no step '{MODE_EVENT}' for the change to the slow range")
    group_figures(errors, SLOW_GROUPS, figures)
    return figures


# power-up is judged on the worse of one power-up in each range
SETTLE_GROUPS = {"power_up": ("power_up_lo", "power_up_hi")}


def load_runs(folder):
    """Every run of a deck with several transients: channel.dat and plan.txt for the first, then
    channel_2.dat and plan_2.txt and so on while they exist."""
    runs = [load(folder)]
    number = 2
    while (folder / f"channel_{number}.dat").exists() or (folder / f"plan_{number}.txt").exists():
        runs.append(load(folder, number))
        number += 1
    return runs


def event_frames(found, step, end):
    """Conversions from the event at step until end before the code stays within 1 LSB of the
    event's last code with valid high, and that last code. A settled code must be followed by at
    least one more conversion that confirms it."""
    run = [c for c in found if step.time < c.sample_time < end]
    if len(run) < 2:
        raise WaveformError(f"event '{step.tag}' has fewer than two conversions")
    final = run[-1].code
    if not run[-1].valid:
        raise WaveformError(f"event '{step.tag}' ends with an invalid code")
    frames = len(run)
    for count in range(len(run), 0, -1):
        conversion = run[count - 1]
        if conversion.valid and abs(conversion.code - final) <= 1:
            frames = count - 1
        else:
            break
    if frames > len(run) - 2:
        raise WaveformError(f"event '{step.tag}' has no conversion after its first settled one")
    return frames, final


# A zero event must clear a charge. The code before it must lie more than 5 % of full scale (the
# convert rows' bound) from the code it settles at, and that code within 5 % of the code of its
# planned charge (0).
ZERO_EVENT = "zero"
REST_TOLERANCE_PCT = 5.0


def zero_codes(found, step, final):
    """The last code before the zero event, checked against the rest code the event ends at."""
    before = [c for c in found if c.sample_time < step.time]
    if not before or not before[-1].valid:
        raise WaveformError(f"event '{step.tag}' has no valid conversion before it")
    held = before[-1].code
    rest = ideal_code(step.charge_pc, FULL_SCALE_PC[step.range])
    if error_pct(final, rest) > REST_TOLERANCE_PCT:
        raise WaveformError(f"event '{step.tag}' settles at code {final}, not at the code of "
                            f"{step.charge_pc:g} pC ({rest:.1f})")
    if error_pct(held, final) <= REST_TOLERANCE_PCT:
        raise WaveformError(f"event '{step.tag}' starts at code {held}, too close to its rest "
                            f"code {final} to show a clear")
    return held


def settle_figures(runs, high):
    """Each step tag starts an event ('power_up_lo', 'power_up_hi', 'range', 'zero') that lasts
    until the next step of its run. A group's figure is the worst of its events, all of which must
    be there."""
    figures = {}
    for waves, steps in runs:
        found = conversions(waves, high)
        for index, step in enumerate(steps):
            if f"frames_{step.tag}" in figures:
                raise WaveformError(f"event '{step.tag}' appears twice")
            end = steps[index + 1].time if index + 1 < len(steps) else float("inf")
            frames, final = event_frames(found, step, end)
            figures[f"frames_{step.tag}"] = frames
            figures[f"final_code_{step.tag}"] = final
            if step.tag == ZERO_EVENT:
                figures[f"held_code_{step.tag}"] = zero_codes(found, step, final)
    for group, tags in SETTLE_GROUPS.items():
        missing = [tag for tag in tags if f"frames_{tag}" not in figures]
        if missing:
            raise WaveformError(f"no event '{missing[0]}' for the {group} figure")
        figures[f"frames_{group}"] = max(figures[f"frames_{tag}"] for tag in tags)
    return figures


UNCONFIRMED = "unconfirmed_"
RUN_LOG = "run.log"
FALLBACK = re.compile(r"(?i)transient op|operating point could not be simulated")


SECTION = re.compile(r"(?m)^operating_point_section\s*=.*$")


def confirmed_figures(log):
    """The deck's unconfirmed figures under their own names. ngspice's transient fallback leaves
    no mark a deck can read, so a sign of it voids every figure printed after the same section
    marker (a line 'operating_point_section = N' that the deck echoes before each operating
    point), or every figure of the run when the deck has no markers."""
    cuts = [match.start() for match in SECTION.finditer(log)]
    sections = [log[:cuts[0]]] if cuts else [log]
    sections += [log[start:end] for start, end in zip(cuts, cuts[1:] + [len(log)])]
    figures = []
    fallbacks = []
    for section in sections:
        fallback = FALLBACK.search(section)
        if fallback:
            fallbacks.append(fallback.group(0))
            continue
        figures += [(name[len(UNCONFIRMED):], value) for name, value in named_values(section).items()
                    if name.startswith(UNCONFIRMED)]
    if not figures:
        if fallbacks:
            raise WaveformError(f"the log shows ngspice's transient operating point ('{fallbacks[0]}')")
        raise WaveformError(f"the deck printed no {UNCONFIRMED}* figure")
    return figures


KINDS = {"convert": convert_figures, "ripple": ripple_figures}
RUN_KINDS = {"settle": settle_figures, "convert_mid": convert_mid_figures, "slow": slow_figures}
LOOP_KINDS = {"stability"}
LOG_KINDS = {"confirm"}


def figures_of(kind, folder):
    """(name, value) pairs; a loop deck prints one margin a run, so names can repeat."""
    if kind in LOOP_KINDS:
        return loop_figures(folder, read_loop_plan(folder / LOOP_PLAN))
    if kind in LOG_KINDS:
        return confirmed_figures((folder / RUN_LOG).read_text())
    if kind in RUN_KINDS:
        return list(RUN_KINDS[kind](load_runs(folder), logic_high()).items())
    waves, steps = load(folder)
    return list(KINDS[kind](waves, steps, logic_high()).items())


def main(argv):
    kinds = list(KINDS) + list(RUN_KINDS) + sorted(LOOP_KINDS) + sorted(LOG_KINDS)
    if len(argv) != 1 or argv[0] not in kinds:
        print(f"usage: python3 -m akepyr_meas.post {{{'|'.join(kinds)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = figures_of(argv[0], folder)
    except (WaveformError, ValueError, OSError) as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
