#!/usr/bin/env python3
"""Rest output of the charge amplifier at this corner against the typical 27 C value.

signoff runs this as a command bench; the same decks run with the corner's header and with
the typical one, in this folder, and the shift is printed in mV for each range."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from akepyr_meas.spice import run_deck, spiceinit, typical_header  # noqa: E402
from akepyr_meas.waveforms import WaveformError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

DECK = """Akepyr rest output, {label}
.include {header}
.include {netlist}
.include {root}/spice/charge_amp.spice
vvdda vdda 0 {{vdd}}
vvbase vbase_src 0 0.8
rvbase vbase_src vbase 1k
iiref vdda iref 0.5u
xbias vdda 0 iref vbn vcn vbp vcp ibc ibr bias_gen
xloadc ibc ibc vdda vdda sg13_lv_pmos w=2u l=4u
xloadr ibr ibr vdda vdda sg13_lv_pmos w=2u l=4u
vrange range_src 0 {range_level}
rrange range_src range 1k
vsettle settle_src 0 0
rsettle settle_src settle 1k
xamp vdda 0 in out vbase range settle vbn vcn vbp vcp charge_amp
cdet in 0 20p
.control
op
let rest_mv = 1000 * v(out)
echo "rest_mv = $&rest_mv"
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    (folder / "typical.spice").write_text(typical_header(header.read_text()))
    spiceinit(folder)
    shifts = []
    for range_name, level in (("lo", "0"), ("hi", "{vddd}")):
        rest = {}
        for label, used in (("corner", header), ("typical", folder / "typical.spice")):
            deck = DECK.format(label=f"{label}, range {range_name}", header=used, netlist=netlist,
                               root=ROOT, range_level=level)
            rest[label] = run_deck(folder, f"rest_{range_name}_{label}", deck, ["rest_mv"])["rest_mv"]
        print(f"rest_{range_name}_mv = {rest['corner']:.3f}")
        shifts.append(rest["corner"] - rest["typical"])
    for shift in shifts:
        print(f"shift_mv = {shift:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, OSError, WaveformError) as error:
        print(f"baseline: {error}", file=sys.stderr)
        sys.exit(1)
