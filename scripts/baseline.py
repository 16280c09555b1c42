#!/usr/bin/env python3
"""Rest output of the charge amplifier at this corner against the typical 27 C value.

signoff runs this as a command bench; the same decks run with the corner's header and with
the typical one, in this folder, and the shift is printed in mV for each range. The rest point
is the one that the settle switch leaves after a ramped power-up, read 30 to 50 us after it opens,
because ngspice finds no direct operating point for the stack's POhm nodes at every corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from akepyr_meas.rest import compare_with_typical  # noqa: E402
from akepyr_meas.spice import run_deck  # noqa: E402
from akepyr_meas.waveforms import WaveformError  # noqa: E402

DECK = """Akepyr rest output, {label}
.include {header}
.include {netlist}
.param dcop=0
{harness}
.options method=trap
* abstol 1e-15 bounds the charge error on in at 1e-15 A x 430 us / 1.33 pF = 0.32 uV a run,
* against 1 % of the +/-50 mV limit (0.5 mV)
.options abstol=1e-15
.control
save out
tran 0.1u 430u 0 0.5u
option
meas tran rest avg v(out) from=410u to=430u
let rest_mv = 1000 * rest
echo "rest_mv = $&rest_mv"
.endc
.end
"""


def transient_rest_mv(folder, name, text):
    return run_deck(folder, name, text, ["rest_mv"])["rest_mv"]


def main():
    compare_with_typical(DECK, transient_rest_mv)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, OSError, WaveformError) as error:
        print(f"baseline: {error}", file=sys.stderr)
        sys.exit(1)
