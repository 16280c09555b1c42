"""Rest output of the charge amplifier at a corner against the typical 27 C value, for the
command benches that compare the two."""

import os
from pathlib import Path

from .spice import spiceinit, typical_header

ROOT = Path(__file__).resolve().parent.parent
RANGES = (("lo", "0"), ("hi", "1"))


def compare_with_typical(deck, rest_mv):
    """Run deck (a template with label, header, netlist and harness) in each range, once with
    the corner's header and once with the typical one, in signoff's run folder. rest_mv(folder,
    name, text) runs one deck and gives its rest output in mV. Prints each range's rest at the
    corner and then each range's shift from the typical value."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    typical = folder / "typical.spice"
    typical.write_text(typical_header(header.read_text()))
    spiceinit(folder)
    harness = (ROOT / "benches" / "amp.inc").read_text().replace("$ROOT", str(ROOT))
    shifts = []
    for range_name, level in RANGES:
        rest = {}
        for label, used in (("corner", header), ("typical", typical)):
            text = deck.format(label=f"{label}, range {range_name}", header=used, netlist=netlist,
                               harness=harness.replace("rangev=0", f"rangev={level}"))
            rest[label] = rest_mv(folder, f"rest_{range_name}_{label}", text)
        print(f"rest_{range_name}_mv = {rest['corner']:.3f}")
        shifts.append(rest["corner"] - rest["typical"])
    for shift in shifts:
        print(f"shift_mv = {shift:.3f}")
