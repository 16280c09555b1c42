#!/usr/bin/env python3
"""Rest output of the charge amplifier once its DC path has settled, at this corner against the
typical 27 C value.

signoff runs this as a command bench. The rest is the DC operating point of the amplifier with
settle open and no input, in each range, with the corner's header and with the typical one. An
operating point that ngspice reached only through its transient fallback gives no figure."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from akepyr_meas.post import confirmed_figures  # noqa: E402
from akepyr_meas.rest import compare_with_typical  # noqa: E402
from akepyr_meas.spice import run_deck  # noqa: E402
from akepyr_meas.waveforms import WaveformError  # noqa: E402

DECK = """Akepyr rest output with the DC path settled, {label}
.include {header}
.include {netlist}
.param dcop=1
{harness}
.control
op
let rest_mv = 1000 * (v(out) - v(vbase))
echo "unconfirmed_rest_mv = $&rest_mv"
.endc
.end
"""


def operating_point_rest_mv(folder, name, text):
    run_deck(folder, name, text, ["unconfirmed_rest_mv"])
    return dict(confirmed_figures((folder / f"{name}.log").read_text()))["rest_mv"]


def main():
    compare_with_typical(DECK, operating_point_rest_mv)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, OSError, WaveformError) as error:
        print(f"rest: {error}", file=sys.stderr)
        sys.exit(1)
