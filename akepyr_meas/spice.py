"""Running ngspice from a command bench, with the corner's header and netlist."""

import os
import re
import subprocess
from pathlib import Path

from .waveforms import WaveformError

TYPICAL = {"process": "tt", "corner": "typ", "temp": 27, "vdd": 1.2}
SIM_LIMIT_S = 1800


def typical_header(header):
    """The corner's header turned into the nominal typical corner at 27 C and 1.2 V, without
    mismatch, so that every sample is compared with the same typical value."""
    text = re.sub(r"\bmos_(ss|ff|sf|fs|tt)(_mismatch)?\b", "mos_tt", header)
    text = re.sub(r"\bdio_(ss|ff|sf|fs|tt)(_mismatch)?\b", "dio_tt", text)
    text = re.sub(r"\b(res|cap|hbt)_(wcs|bcs|typ)(_mismatch)?\b", r"\1_typ", text)
    text = re.sub(r"(?m)^\.temp\s+\S+", ".temp 27", text)
    text = re.sub(r"(?m)^\.param\s+vdd\s*=\s*\S+", ".param vdd=1.2", text)
    text = re.sub(r"(?m)^\.param\s+vddd\s*=\s*\S+", ".param vddd=1.2", text)
    if text.count(".temp 27") != 1 or ".param vdd=1.2" not in text:
        raise WaveformError("the corner header has no single .temp and .param vdd line")
    return text


def spiceinit(folder):
    """A start-up file beside the decks: the kit's OSDI models and one thread."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        model = kit / "osdi" / f"{name}.osdi"
        if not model.exists():
            raise WaveformError(f"missing {model}")
        lines.append(f"osdi {model}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def named_values(text):
    """Every 'name = number' line of ngspice output, last one of a name winning."""
    values = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", text):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return values


def run_deck(folder, name, text, wanted):
    """Write and run one deck in folder; its output must hold every name in wanted."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=SIM_LIMIT_S)
    except subprocess.TimeoutExpired as error:
        raise WaveformError(f"{name}: ngspice ran past {SIM_LIMIT_S} s") from error
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise WaveformError(f"{name}: ngspice exit {result.returncode}")
    values = named_values(result.stdout)
    missing = [key for key in wanted if key not in values]
    if missing:
        raise WaveformError(f"{name}: no value for {', '.join(missing)}")
    if reports_error(result.stdout + result.stderr):
        raise WaveformError(f"{name}: ngspice reported an error, see {name}.log")
    return values


# Lines that name an error without reporting one: the title line echoed as 'Circuit: ...' (and
# as 'Reset re-loads circuit ...' by the reset command), the
# heading of the option listing that the decks print after their analysis, and the warnings of
# gmin stepping, after which ngspice goes on to source stepping (a fallback to the transient
# operating point is caught from the log by akepyr_meas.post confirm)
NOT_ERRORS = re.compile(r"(?m)^(Circuit: .*|Reset re-loads circuit .*|Truncation error correction:"
                        r"|Warning: (Dynamic|True) gmin stepping failed)$")


def reports_error(output):
    return re.search(r"(?i)\b(error|failed)\b", NOT_ERRORS.sub("", output)) is not None
