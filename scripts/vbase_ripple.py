#!/usr/bin/env python3
"""Ripple and noise on vbase at this corner, with the detector returned to vssa and to vbase.

signoff runs this as a command bench outside CI. For each return it runs the noise bench's harness
with an AC drive on vbase's source, behind its 1 kOhm, and a whole-channel conversion with 1 mV
peak to peak at 320 kHz on the same source, both built from the project's bench files at run time."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from akepyr_meas.post import confirmed_figures, load, ripple_figures  # noqa: E402
from akepyr_meas.spice import run_deck, spiceinit  # noqa: E402
from akepyr_meas.waveforms import WaveformError  # noqa: E402
from model import deck_text, inlined  # noqa: E402

RIPPLE_HZ = 320e3
RIPPLE_PEAK_V = 0.5e-3
PHASES_DEG = (0, 45, 90, 135, 180, 225, 270, 315)
MID_SCALE_PC = 0.3
FULL_SCALE_PC = 0.6
CODES = 256
NOISE_BAND_HZ = (1.0, 10e3)
VOUT_NOISE_V = 0.1e-3
HALF_LSB = 0.5
RETURNS = ("ground", "vbase")

# AC sweep: 50 points a decade from 1 Hz, so 1 kHz is point 150
AC_SWEEP = "dec 50 1 1meg"
AC_1K_INDEX = 150
AC_COLUMNS = ["out_re", "out_im", "base_re", "base_im", "source_re", "source_im"]


def substituted(text, old, new, where):
    if text.count(old) != 1:
        raise WaveformError(f"{where}: no single '{old}' to substitute")
    return text.replace(old, new)


# whole-channel conversion

def ripple_source(phases):
    """vbase's source: the harness ramp plus the ripple, gated so that rippled frame k
    (frame 3 + k) sees phase k against the clock."""
    lines = ["bvbase vbase_src 0 v = 0.8 * min(time / 20u, 1) + ripple * (0"]
    for index, phase in enumerate(phases):
        frame = 3 + index
        lines.append(f"+ + ((time >= t0 + {frame}*frame) && (time < t0 + {frame + 1}*frame))"
                     f" * sin(2*pi*fripple*time + {phase}*pi/180)")
    lines.append("+ )")
    return "\n".join(lines)


def channel_deck(header, netlist, detector_return, phases=PHASES_DEG):
    """Frame 2 converts the mid-scale step without ripple, the next frames with the ripple at
    each phase, and the last one again without, to separate drift from the ripple's shift."""
    tags = ["ref"] + [f"phase{phase}" for phase in phases] + ["ref_end"]
    frames = range(2, 2 + len(tags))
    last = 2 + len(tags)
    harness = inlined(".include $ROOT/benches/channel.inc")
    harness = substituted(harness, "vvbase vbase_src 0 pwl(0 0 20u 0.8)", ripple_source(phases),
                          "channel.inc")
    if detector_return == "vbase":
        harness = substituted(harness, "cdet in 0 20p", "cdet in vbase 20p", "channel.inc")
    lines = [f"Akepyr whole channel: mid-scale code shift under 1 mV pp ripple at 320 kHz on vbase, "
             f"detector to {detector_return}",
             f".include {header}", f".include {netlist}", harness, "",
             ".param t0=28.125u",
             f".param fripple={RIPPLE_HZ:g} ripple={RIPPLE_PEAK_V:g}",
             f".param t_stop={{t0 + {last}*frame + 12*tclk}}", ".csparam t_stop={t_stop}"]
    for frame in frames:
        lines += [f".param at{frame}={{t0 + {frame}*frame + 10*tclk}}", f".csparam at{frame}={{at{frame}}}"]
    lines += ["vvdda vdda 0 pwl(0 0 20u {vdd})",
              "vrstn rstn_src 0 pwl(0 0 29u 0 29.002u {vddd})",
              "vrange range_src 0 0", "vzero zero_src 0 0", "vslow slow_src 0 0"]
    lines += [f"x{frame} in charge_step at={{at{frame}}} q={MID_SCALE_PC}p" for frame in frames]
    signals = "v(ramp_rst) v(az) v(valid) " + " ".join(f"v(code{bit})" for bit in range(9, -1, -1))
    # The largest step is 250 ns, so the ripple gets 12 points a period. At typ with the detector
    # to vssa, 1 us read one phase 1 LSB low.
    lines += ["", ".options method=trap abstol=1e-15", f".save {signals}", "", ".control",
              "tran 50n $&t_stop 0 250n", f"wrdata channel.dat {signals}"]
    for index, (frame, tag) in enumerate(zip(frames, tags)):
        redirect = ">" if index == 0 else ">>"
        lines.append(f'echo "step $&at{frame} 0 {MID_SCALE_PC} {tag}" {redirect} plan.txt')
    lines += [".endc", ".end", ""]
    return "\n".join(lines).replace("$ROOT", str(ROOT))


def code_shift(folder, header, netlist, detector_return, high):
    folder.mkdir(exist_ok=True)
    spiceinit(folder)
    run_deck(folder, "ripple", channel_deck(header, netlist, detector_return), [])
    return ripple_figures(*load(folder), high)


# small signal at the rest point

AC_ANALYSIS = f"""if $rest_ok
  echo "operating_point_section = vbase_ac"
  alter @idet[acmag]=0
  ac {AC_SWEEP}
  let out_re = real(v(out))
  let out_im = imag(v(out))
  let base_re = real(v(vbase))
  let base_im = imag(v(vbase))
  let source_re = real(v(vb0))
  let source_im = imag(v(vb0))
  wrdata vbase_ac.dat {' '.join(AC_COLUMNS)}
  let gain_1k = abs(v(out)[{AC_1K_INDEX}]) / abs(v(vbase)[{AC_1K_INDEX}])
  echo "unconfirmed_vout_per_vbase_1k = $&gain_1k"

  echo "operating_point_section = detector_ac"
  alter @vb[acmag]=0
  alter @idet[acmag]=1
  ac lin 1 1k 1k
  let ohm_1k = abs(v(out))
  echo "unconfirmed_vout_per_amp_1k = $&ohm_1k"
end
.endc
.end
"""


def ac_deck(header, netlist, detector_return):
    """The noise bench's harness and rest check, ground on vbase as there, with an AC magnitude on
    vbase's source, in series with its 1 kOhm. A separate AC source in series added a node, and
    the operating point then failed at slow_cold."""
    text = deck_text("noise.sp", header, netlist)
    text = substituted(text, "vb vb0 vss dc {dcop*0.8} pwl(", "vb vb0 vss dc {dcop*0.8} ac 1 pwl(",
                       "amp.inc")
    if detector_return == "vbase":
        text = substituted(text, "cdet in vss 20p", "cdet in vbase 20p", "amp.inc")
    text = substituted(text, ".control\nop\n",
                       '.control\necho "operating_point_section = rest"\nop\n', "noise.sp")
    cut = "* A failed rest check skips the analysis"
    if text.count(cut) != 1:
        raise WaveformError("noise.sp: no single analysis section to replace")
    return text[:text.index(cut)] + AC_ANALYSIS


def read_ac(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 * len(AC_COLUMNS) or not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: expected {2 * len(AC_COLUMNS)} finite columns")
    columns = dict(zip(AC_COLUMNS, data[:, 1::2].T))
    frequency = data[:, 0]
    return (frequency, columns["out_re"] + 1j * columns["out_im"],
            columns["base_re"] + 1j * columns["base_im"],
            columns["source_re"] + 1j * columns["source_im"])


def at_frequency(frequency, values, at):
    """A magnitude at one frequency, interpolated on log axes."""
    if not frequency[0] <= at <= frequency[-1]:
        raise WaveformError(f"{at:g} Hz lies outside the sweep")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(np.abs(values)))))


def band_power(frequency, gain, band):
    """The integral of |gain|^2 over band in Hz, trapezoidal on a log grid of 20 points a
    sweep point, with |gain| interpolated on log axes."""
    low, high = band
    grid = np.geomspace(low, high, 20 * len(frequency))
    magnitude = np.array([at_frequency(frequency, gain, f) for f in grid])
    return float(np.trapezoid(magnitude ** 2, grid))


def transfer_figures(frequency, vout, vbase, source, ohm_1k):
    """vbase to vout at the rest point, and the vbase noise and ripple that reach the limits.

    ohm_1k is vout per ampere into in at 1 kHz, which gives C_F and so the LSB at vout. The noise
    figures are a flat density on vbase over the band that adds 0.1 mV rms at vout, and the one
    that adds 0.1 mV rms to vout - vbase, which is what the converter compares. The ripple figure
    is the 320 kHz amplitude on vbase that can move the code by 0.5 LSB: the clock is 320 kHz, so
    vout is sampled at the same ripple phase in every frame, and the comparison sees vbase at the
    trip against vout at the sample, at most (1 + |vout / vbase|) times the ripple's peak."""
    gain = vout / vbase
    difference = (vout - vbase) / vbase
    feedback_f = 1 / (2 * np.pi * 1e3 * ohm_1k)
    lsb_v = FULL_SCALE_PC * 1e-12 / CODES / feedback_f
    width = NOISE_BAND_HZ[1] - NOISE_BAND_HZ[0]
    figures = {"feedback_pf": feedback_f * 1e12, "lsb_mv": lsb_v * 1e3}
    for name, transfer in (("vout", gain), ("diff", difference)):
        figures[f"{name}_per_vbase_1k"] = at_frequency(frequency, transfer, 1e3)
        figures[f"{name}_per_vbase_320k"] = at_frequency(frequency, transfer, RIPPLE_HZ)
        density = VOUT_NOISE_V / np.sqrt(band_power(frequency, transfer, NOISE_BAND_HZ))
        figures[f"{name}_noise_nv_rthz"] = density * 1e9
        figures[f"{name}_noise_uv_rms"] = density * np.sqrt(width) * 1e6
    figures["vbase_per_source_320k"] = at_frequency(frequency, vbase / source, RIPPLE_HZ)
    peak = HALF_LSB * lsb_v / (1 + figures["vout_per_vbase_320k"])
    figures["ripple_half_lsb_mv_pp"] = 2 * peak * 1e3
    return figures


def small_signal(folder, header, netlist, detector_return):
    folder.mkdir(exist_ok=True)
    spiceinit(folder)
    run_deck(folder, "vbase_ac", ac_deck(header, netlist, detector_return), [])
    confirmed = dict(confirmed_figures((folder / "vbase_ac.log").read_text()))
    missing = [name for name in ("vout_per_vbase_1k", "vout_per_amp_1k") if name not in confirmed]
    if missing:
        raise WaveformError(f"{folder.name}: no confirmed {', '.join(missing)}")
    return transfer_figures(*read_ac(folder / "vbase_ac.dat"), confirmed["vout_per_amp_1k"])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    high = float(os.environ["SIGNOFF_VDDD"])
    # the harnesses include the project's netlists by $ROOT
    os.environ["ROOT"] = str(ROOT)

    for detector_return in RETURNS:
        figures = small_signal(folder / f"ac_{detector_return}", header, netlist, detector_return)
        for name, value in figures.items():
            print(f"{detector_return}_{name} = {value:.4g}", flush=True)
    for detector_return in RETURNS:
        figures = code_shift(folder / f"tran_{detector_return}", header, netlist, detector_return,
                             high)
        for name, value in figures.items():
            print(f"{detector_return}_{name} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, OSError, ValueError) as error:
        print(f"vbase_ripple: {error}", file=sys.stderr)
        sys.exit(1)
