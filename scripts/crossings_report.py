"""Write doc/crossings.md from the corner-crossing runs that `make crossings` leaves in build/crossings."""

import csv
import re
import sys
import tomllib
from pathlib import Path

CONFIG = Path("crossings/akepyr.toml")
ROW_FILES = [Path("signoff/akepyr.toml"), Path("signoff/akepyr.limits.toml")]

# shortest bench of each block, in the order of the report
BENCHES = [("ota_open_loop", "ca_ota"), ("bias", "bias_gen"), ("ramp", "ramp_gen"),
           ("comp_trip", "comparator"), ("gain", "ca_core"), ("rest", "dc_buf")]


def crossing_corners():
    return tomllib.loads(CONFIG.read_text())["corner"]


def rows_fed_by(bench):
    rows = []
    for path in ROW_FILES:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            if row["figure"].split(".")[0] == bench:
                rows.append(row)
    return rows


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def printed_figures(run_log):
    """Every 'name = number' line of a deck's log, in order."""
    for match in re.finditer(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)", run_log.read_text()):
        yield match.group(1), match.group(2)


class Run:
    """One bench at one corner: signoff's log, with our exit line, and its values.csv."""

    def __init__(self, build, bench, corner):
        self.bench, self.corner = bench, corner
        self.folder = build / f"{bench}.{corner}"
        log_path = build / f"{bench}.{corner}.log"
        self.log = log_path.read_text() if log_path.exists() else None
        self.exit = None
        self.figures = {}
        self.error = None
        self.verdicts = {}
        self.values = {}
        if self.log is None:
            self.error = "not run, no log"
            return

        exits = re.findall(r"(?m)^exit (\d+)$", self.log)
        self.exit = int(exits[-1]) if exits else None

        # signoff's first line lists what the deck printed, or why it printed nothing; a bench
        # whose rows run at several temperatures prints one such line a temperature
        summaries = re.findall(rf"(?m)^{re.escape(bench)} {re.escape(corner)}( temp=\S+)?: (.*)$",
                               self.log)
        if not summaries:
            self.error = "signoff printed no result line"
            # a run that stopped part way may still have printed a few figures before it did
            run_log = self.folder / "spec" / bench / corner / "run.log"
            if run_log.exists():
                self.figures = {name: f"{value} (failed run)"
                                for name, value in printed_figures(run_log)}
        for temp, text in summaries:
            where = corner + (f"_temp_{temp.split('=')[1]}" if temp else "")
            suffix = f" at {temp.split('=')[1]} C" if temp else ""
            figures = self.summary_figures(text, self.folder / "spec" / bench / where / "run.log")
            self.figures.update({name + suffix: value for name, value in figures.items()})
        if self.error is None and not self.figures:
            self.error = "printed nothing"

        for match in re.finditer(r"(?m)^row (\w+), ([^:]+):", self.log):
            self.verdicts[match.group(1)] = match.group(2)
        values_path = self.folder / "spec" / "values.csv"
        if values_path.exists():
            with open(values_path) as handle:
                at_temps = {}
                for record in csv.DictReader(handle):
                    if record["where"] == corner:
                        self.values[record["row"]] = record["value"]
                    elif record["where"].startswith(f"{corner} temp="):
                        temp = record["where"].split("=", 1)[1]
                        at_temps.setdefault(record["row"], {}).setdefault(temp, []).append(
                            float(record["value"]))
                # a row run at several temperatures: the largest value in size at each, in order
                for row, by_temp in at_temps.items():
                    self.values[row] = " / ".join(f"{max(found, key=abs):g}"
                                                  for found in by_temp.values()) + \
                        f" at {' / '.join(by_temp)} C"

    def summary_figures(self, text, run_log):
        """The figures of one result line; signoff lists the first figures only and counts the
        rest, which then come from run_log. A line that is not all figures is the run's error."""
        truncated = re.search(r" and \d+ more$", text)
        if truncated:
            text = text[:truncated.start()]
        figure = re.compile(r"\w+=[-+0-9.eE]+(\.\.[-+0-9.eE]+)?$")
        if not all(figure.match(item) for item in text.split(", ")):
            self.error = text
            # a run that stopped part way may still have printed a few figures before it did
            if run_log.exists():
                return {name: f"{value} (failed run)" for name, value in printed_figures(run_log)}
            return {}
        figures = {name.strip(): value.strip()
                   for name, value in (item.split("=", 1) for item in text.split(", "))}
        if truncated:
            if not run_log.exists():
                self.error = "figures cut short and no run.log"
            else:
                for name, value in printed_figures(run_log):
                    figures.setdefault(name, value)
        return figures

    def state(self):
        if self.log is None:
            return "not run"
        if self.error is not None:
            return "failed"
        if self.exit is None:
            return "no exit status (run cut short)"
        missed = [name for name, verdict in self.verdicts.items() if not verdict.startswith("met")]
        if missed:
            return "ran, missed " + ", ".join(missed)
        if self.exit != 0:
            return f"ran, signoff exit {self.exit}"
        return "ran"


def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def revision(build):
    path = build / "revision"
    return path.read_text().strip() if path.exists() else "unrecorded"


def report(build):
    corners = crossing_corners()
    names = [corner["name"] for corner in corners]
    lines = ["Generated by `make crossings` (scripts/crossings_report.py) from the runs in "
             "build/crossings. Edit the script, not this file.", "",
             "# Corner crossings", "",
             "Each block's shortest bench runs once at the corners that cross the specification's "
             "ranges (supply 1.08 to 1.32 V, -40 to 85 C) beyond the three corners that CI runs. "
             "These runs stay outside CI. ca_core is its extracted layout (capacitance only), every "
             "other block is a schematic with estimated wire loads, and the charge amplifier is "
             "ca_ota with ca_core. "
             "A row is met or missed as signoff sim printed it, and a run that failed or printed "
             "nothing is listed as such. A row that names its own temperatures runs at each of "
             "them, with the crossing's process, supplies and passives in place of its "
             "temperature.", "",
             f"The runs were made on revision {revision(build)}.", "",
             "| corner | process | vdda (V) | vddd (V) | temp (C) | res, cap, hbt |",
             "|---|---|---|---|---|---|"]
    for corner in corners:
        passives = ", ".join(corner.get(key, "typ") for key in ("res", "cap", "hbt"))
        vddd = corner.get("params", {}).get("vddd", "")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {vddd} | "
                     f"{corner['temp']} | {passives} |")

    runs = {(bench, name): Run(build, bench, name) for bench, _ in BENCHES for name in names}

    lines += ["", "## Runs", "", "| bench (block) | " + " | ".join(names) + " |",
              "|---|" + "---|" * len(names)]
    for bench, block in BENCHES:
        states = [cell(runs[bench, name].state()) for name in names]
        lines.append(f"| {bench} ({block}) | " + " | ".join(states) + " |")

    for bench, block in BENCHES:
        lines += ["", f"## {block} ({bench} bench)", ""]
        rows = rows_fed_by(bench)
        if rows:
            lines += ["| row | limit | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
            for row in rows:
                entries = []
                for name in names:
                    run = runs[bench, name]
                    if "samples" in row:
                        entries.append("mismatch row, not run here")
                    elif row["name"] in run.verdicts:
                        value = run.values.get(row["name"], "no value")
                        entries.append(f"{value} ({run.verdicts[row['name']]})")
                    else:
                        entries.append("no verdict printed")
                lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(map(cell, entries)) + " |")
            lines.append("")

        printed = []
        for name in names:
            for figure in runs[bench, name].figures:
                if figure not in printed:
                    printed.append(figure)
        if printed:
            lines += ["| printed figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
            for figure in printed:
                entries = [runs[bench, name].figures.get(figure, "not printed") for name in names]
                lines.append(f"| {figure} | " + " | ".join(map(cell, entries)) + " |")
        else:
            lines.append("The bench printed no figure at any crossing.")

        failed = [name for name in names if runs[bench, name].error is not None]
        if failed:
            lines += ["", "Runs that failed or printed nothing:", ""]
            for name in failed:
                lines.append(f"- {name}: {cell(runs[bench, name].error)}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        print("usage: python3 scripts/crossings_report.py BUILD_FOLDER OUTPUT.md", file=sys.stderr)
        return 2
    build = Path(argv[0])
    if not build.is_dir():
        print(f"crossings_report: no folder {build}", file=sys.stderr)
        return 1
    Path(argv[1]).write_text(report(build))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
