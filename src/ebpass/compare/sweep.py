# ------------------------------------------------------------------------------
# sweep.py  Setting search of the reference flow
# ------------------------------------------------------------------------------

import argparse
import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[3]
CONFIG  = "flow/reference/config.mk"
SIGNOFF = "signoff/lu8_ref.toml"
RESULTS = "results/ihp-sg13g2/lu8/base"
CORNER  = "slow_1p08V_125C"
TYPICAL = "typ_1p20V_25C"
RECORDS = ROOT / "benches" / "records"
RECORD  = {"delay": RECORDS / "reference_sweep_delay.txt", "area": RECORDS / "reference_sweep_area.txt"}

# area setting: placement density a little above the core utilisation
AREA_PERIOD = 10.0
DENSITY_ADD = 0.12


class SweepError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    setting:  str
    value:    float
    flow:     str
    slow:     float | None = None
    typical:  float | None = None
    core_um2: float | None = None

    @property
    def closes(self):
        return self.flow == "ok" and self.slow is not None and self.slow >= 0.0

    @property
    def period(self):
        return self.value if self.setting == "delay" else AREA_PERIOD


def folder_name(setting, value):
    return f"{setting}-{value:.2f}" if setting == "delay" else f"{setting}-u{value:.0f}"


def flow_command(setting, value, work, cores):
    command = ["make", "-f", str(Path(os.environ.get("FLOW_HOME", "")) / "Makefile"),
               f"DESIGN_CONFIG={ROOT / CONFIG}", f"SETTING={setting}", f"WORK_HOME={work}",
               f"NUM_CORES={cores}"]
    if setting == "delay":
        return command + [f"LU8_PERIOD_NS={value:.2f}"]
    density = min(value / 100 + DENSITY_ADD, 0.98)
    return command + [f"CORE_UTILIZATION={value:.0f}", f"PLACE_DENSITY={density:.2f}"]


def signoff_config(name):
    return f'include = "{SIGNOFF}"\nname = "{name}"\n'


def _figures(report):
    try:
        return json.loads(Path(report).read_text())["figures"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SweepError(f"cannot read the figures of {report}: {error}") from None


def _number(figures, name, report):
    value = figures.get(name)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise SweepError(f"{report} has no figure {name}")
    return float(value)


def read_slacks(report):
    """Setup slack at the slow and the typical corner from a signoff report.json."""
    figures = _figures(report)
    return tuple(_number(figures, f"setup_slack_func_{corner}_ns", report) for corner in (CORNER, TYPICAL))


def read_core(report):
    return _number(_figures(report), "core_area_um2", report)


def routed(report):
    try:
        return json.loads(Path(report).read_text())["checks"]["routing"]["status"] == "pass"
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SweepError(f"{report} has no routing verdict: {error}") from None


def shortest_closing(points):
    closing = [point for point in points if point.closes]
    if not closing:
        raise SweepError("no period of the sweep closes at the slow corner")
    return min(closing, key=lambda point: point.period)


def least_core(points):
    closing = [point for point in points if point.closes]
    if not closing:
        raise SweepError("no utilisation of the sweep routes and closes")
    return min(closing, key=lambda point: point.core_um2)


CHOOSE = {"delay": shortest_closing, "area": least_core}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_point(setting, value, base, cores, reuse=False):
    work = base / folder_name(setting, value)
    if not (reuse and (work / RESULTS / "6_final.gds").is_file()):
        # a fresh folder, so that no result of an earlier setting is taken as up to date
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        with open(work / "flow.out", "w") as log:
            flow = subprocess.run(flow_command(setting, value, work, cores), cwd=work, stdout=log,
                                  stderr=subprocess.STDOUT)
        if flow.returncode != 0:
            return Point(setting, value, f"flow exit {flow.returncode}")

    name = f"sweep-{folder_name(setting, value)}"
    config = work / "sweep.toml"
    config.write_text(signoff_config(name))
    run = os.path.relpath(work / RESULTS, ROOT)
    period = value if setting == "delay" else AREA_PERIOD
    with open(work / "signoff.out", "w") as log:
        subprocess.run(["signoff", "run", os.path.relpath(config, ROOT), "--only", "slack,routing,placement",
                        "-D", f"run={run}", "-D", f"period={period:.2f}"],
                       cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    report = ROOT / "build" / "signoff" / name / "report.json"
    slow, typical = read_slacks(report)
    return Point(setting, value, "ok" if routed(report) else "routing fails", slow, typical, read_core(report))


def record_lines(setting, points, chosen):
    key = "period_ns" if setting == "delay" else "utilisation_pct"
    lines = ["# Generated by python -m ebpass.compare.sweep (src/ebpass/compare/sweep.py). Do not edit.",
             f"# {setting}-driven setting; setup slack from signoff at {CORNER} and {TYPICAL}, ns",
             f"{key:>15} {'slow_ns':>9} {'typical_ns':>10} {'core_um2':>9}  flow"]
    for point in sorted(points, key=lambda point: point.value):
        cells = ["-" if value is None else f"{value:.4f}" for value in (point.slow, point.typical)]
        core = "-" if point.core_um2 is None else f"{point.core_um2:.1f}"
        lines.append(f"{point.value:>15.2f} {cells[0]:>9} {cells[1]:>10} {core:>9}  {point.flow}")
    lines.append(f"chosen {key} {chosen.value:.2f}")
    return lines


def read_record(setting, path=None):
    path = Path(path or RECORD[setting])
    key = "period_ns" if setting == "delay" else "utilisation_pct"
    try:
        last = path.read_text().strip().splitlines()[-1].split()
    except (OSError, IndexError) as error:
        raise SweepError(f"cannot read {path}: {error}") from None
    if last[:2] != ["chosen", key] or len(last) != 3:
        raise SweepError(f"{path} does not end with the chosen {key}")
    try:
        return float(last[2])
    except ValueError:
        raise SweepError(f"{path}: unreadable {key} {last[2]!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ebpass.compare.sweep")
    parser.add_argument("--setting", choices=sorted(CHOOSE), required=True)
    parser.add_argument("--values", type=float, nargs="+", required=True,
                        help="periods in ns, or core utilisations in %%")
    parser.add_argument("--out", type=Path)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "sweep")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--reuse", action="store_true", help="keep finished flow runs of the same folder")
    arguments = parser.parse_args(argv)

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        points = list(pool.map(lambda value: run_point(arguments.setting, value, arguments.work.resolve(),
                                                       arguments.cores, arguments.reuse), arguments.values))
    chosen = CHOOSE[arguments.setting](points)
    lines = record_lines(arguments.setting, points, chosen)
    (arguments.out or RECORD[arguments.setting]).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except SweepError as error:
        print(f"sweep: {error}", file=sys.stderr)
        sys.exit(1)
