# ------------------------------------------------------------------------------
# sta.py  Port-to-port delays of a routed block by OpenSTA
# ------------------------------------------------------------------------------

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from ebpass.compare import netlist as verilog

CORNERS    = ("typ_1p20V_25C", "slow_1p08V_125C")
DRIVER     = "sg13g2_buf_4"
DRIVER_PIN = "X"
LOAD_PF    = 0.005
PERIOD_NS  = 10.0
DIGITS     = 6
KIT_LIBS   = "platforms/ihp-sg13g2/lib"
EDGES      = {"^": "rise", "v": "fall"}


class StaError(Exception):
    pass


@dataclass(frozen=True)
class Arrival:
    start:      str
    end:        str
    start_edge: str
    end_edge:   str
    arrival_ns: float


@dataclass
class Timing:
    corner:  str
    liberty: Path
    netlist: Path
    spef:    Path
    matrix:  dict
    worst:   Arrival
    path:    dict
    folder:  Path


# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

def liberty_path(corner):
    root = os.environ.get("FLOW_HOME")
    if not root:
        raise StaError("FLOW_HOME is not set, so the kit Liberty cannot be found")
    path = Path(root) / KIT_LIBS / f"sg13g2_stdcell_{corner}.lib"
    if not path.is_file():
        raise StaError(f"no Liberty for corner {corner} at {path}")
    return path


def run_tool(command, folder, name, error=StaError):
    """Runs one tool process in its own folder, its output kept in NAME.log."""
    if shutil.which(command[0]) is None:
        raise error(f"{command[0]} is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.startswith(("Error", "[ERROR"))]
    if result.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit status {result.returncode}"
        raise error(f"{command[0]} failed ({reason}); see {log}")
    return text


def existing(path, what, error=StaError):
    path = Path(path).resolve()
    if not path.is_file():
        raise error(f"no {what} at {path}")
    return path


# ------------------------------------------------------------------------------
# Script
# ------------------------------------------------------------------------------

def libraries(liberty):
    """One Liberty path or a sequence of them, as a tuple."""
    return (liberty,) if isinstance(liberty, (str, Path)) else tuple(liberty)


def preamble(netlist, spef, liberty, top, folder):
    """The routed design with its parasitics and the reference's port drive and load,
    without derates or uncertainty. The clock period only sets slack."""
    reads = "".join(f"read_liberty {{{path}}}\n" for path in libraries(liberty))
    return f"""\
{reads}read_verilog {{{netlist}}}
link_design {top}
read_spef {{{spef}}}
report_parasitic_annotation > {{{Path(folder) / "annotation.rpt"}}}

create_clock -name vclk -period {PERIOD_NS}
set_driving_cell -lib_cell {DRIVER} -pin {DRIVER_PIN} [all_inputs]
set_load {LOAD_PF} [all_outputs]
"""


def script(netlist, spef, liberty, top, folder):
    folder = Path(folder)
    return preamble(netlist, spef, liberty, top, folder) + f"""\
set_input_delay -clock vclk 0.0 [all_inputs]
set_output_delay -clock vclk 0.0 [all_outputs]

# Worst arrival of every port pair and edge pair
set pairs [open {{{folder / "pairs.txt"}}} w]
foreach port [all_inputs] {{
  puts $pairs "input [get_full_name $port]"
}}
foreach port [all_outputs] {{
  puts $pairs "output [get_full_name $port]"
}}
foreach input [all_inputs] {{
  foreach output [all_outputs] {{
    foreach from {{rise fall}} {{
      foreach to {{rise fall}} {{
        foreach path [find_timing_paths -path_delay max -${{from}}_from $input -${{to}}_to $output] {{
          set arrival [get_property [lindex [get_property $path points] end] arrival]
          puts $pairs [format "pair %s %s %s %s %.6f" [get_full_name $input] \\
                           [get_full_name $output] $from $to $arrival]
        }}
      }}
    }}
  }}
}}
puts $pairs "end"
close $pairs

# Worst path
report_checks -path_delay max -group_path_count 1 -fields {{input_pin net}} \\
  -digits {DIGITS} > {{{folder / "worst.rpt"}}}
"""


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

PAIR       = re.compile(r"^pair (\S+) (\S+) (rise|fall) (rise|fall) (-?\d+\.\d+)$")
PORT       = re.compile(r"^(input|output) (\S+)$")
ANNOTATION = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")


def parse_pairs(text):
    """Port lists and arrivals of the pair file, every line read."""
    ports = {"input": [], "output": []}
    arrivals = []
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != "end":
        raise StaError("the sta pair file is cut short")
    for line in lines[:-1]:
        if match := PAIR.match(line):
            start, end, start_edge, end_edge, value = match.groups()
            arrivals.append(Arrival(start, end, start_edge, end_edge, float(value)))
        elif match := PORT.match(line):
            ports[match.group(1)].append(match.group(2))
        else:
            raise StaError(f"cannot read sta line {line!r}")
    return ports, arrivals


def worst_by_pair(arrivals):
    """The latest arrival of each input and output pair, over both edges."""
    worst = {}
    for arrival in arrivals:
        key = (arrival.start, arrival.end)
        if key not in worst or arrival.arrival_ns > worst[key].arrival_ns:
            worst[key] = arrival
    return worst


def matrix(arrivals):
    table = {}
    for (start, end), arrival in sorted(worst_by_pair(arrivals).items()):
        table.setdefault(start, {})[end] = arrival.arrival_ns
    return table


def worst_of(arrivals):
    if not arrivals:
        raise StaError("sta found no path from an input to an output")
    worst = None
    for arrival in arrivals:
        if worst is None or arrival.arrival_ns > worst.arrival_ns:
            worst = arrival
    return worst


def check_annotation(text):
    counts = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = ANNOTATION.match(line.strip())
        if not match:
            raise StaError(f"cannot read annotation line {line!r}")
        counts[match.group(2)] = int(match.group(1))
    if set(counts) != {"unannotated", "partially unannotated"}:
        raise StaError("the parasitic annotation report is incomplete")
    if any(counts.values()):
        raise StaError(f"the SPEF leaves drivers unannotated: {counts}")


POINT    = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+(\S+)\s+\(([^()\s]+)\)$")
NET      = re.compile(r"^\s+(\S+) \(net\)$")
CLOCK    = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(?:[\^v]\s+)?"
                      r"(clock \S+ \((?:rise|fall) edge\)|clock network delay \(ideal\)"
                      r"|input external delay)$")
ARRIVAL  = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time$")
HEADINGS = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type): (.+)$")


def parse_path(text):
    """Start, end, pin points and arrival of the worst path in a full report_checks."""
    lines = text.splitlines()
    header = {}
    for line in lines:
        if match := HEADINGS.match(line):
            header[match.group(1)] = match.group(2)
    if "Startpoint" not in header or "Endpoint" not in header:
        raise StaError("the worst path report holds no path")
    if header.get("Path Type") != "max":
        raise StaError(f"the worst path report is of type {header.get('Path Type')!r}")
    rules = [index for index, line in enumerate(lines) if re.fullmatch(r"-{20,}", line)]
    if not rules:
        raise StaError("the worst path report has no table")

    points = []
    waiting = None
    previous_net = None
    arrival = None
    for line in lines[rules[0] + 1:]:
        if not line.strip():
            raise StaError("the worst path report ends before its arrival time")
        if match := ARRIVAL.match(line):
            arrival = float(match.group(1))
            break
        if CLOCK.match(line):
            continue
        if match := NET.match(line):
            if waiting is None:
                raise StaError(f"net line {line.strip()!r} follows no driver")
            waiting["net"] = previous_net = match.group(1)
            waiting = None
            continue
        match = POINT.match(line)
        if not match:
            raise StaError(f"cannot read sta line {line!r}")
        _, time, edge, pin, _ = match.groups()
        point = {"pin": pin, "net": previous_net, "edge": EDGES[edge],
                 "arrival_ns": float(time)}

        # A pin right after a net line is a load on it, any other pin drives the next net
        if previous_net is None:
            if waiting is not None:
                raise StaError(f"driver {waiting['pin']} has no net line")
            waiting = point
        previous_net = None
        points.append(point)

    if arrival is None:
        raise StaError("the worst path report has no data arrival time")
    start = header["Startpoint"].split()[0]
    end = header["Endpoint"].split()[0]
    if (len(points) < 2 or len(points) % 2 or points[0]["pin"] != start
            or points[-1]["pin"] != end or any(point["net"] is None for point in points)):
        raise StaError(f"the worst path from {start} to {end} does not alternate "
                       "between driver and load pins")
    if abs(points[-1]["arrival_ns"] - arrival) > 10 ** -DIGITS:
        raise StaError("the worst path ends at another time than its arrival")
    return start, end, points, arrival


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def time_corner(netlist_path, spef_path, corner, folder, liberty=None, extra=()):
    """Delay matrix and worst path of a routed netlist at one corner, one sta process;
    extra Liberty files are read after the kit's, for blocks of other cells."""
    netlist_path = existing(netlist_path, "netlist")
    spef_path = existing(spef_path, "SPEF")
    liberty = existing(liberty, "Liberty") if liberty else liberty_path(corner)
    extra = tuple(existing(path, "Liberty") for path in extra)
    try:
        design = verilog.read(netlist_path)
    except verilog.NetlistError as error:
        raise StaError(f"{netlist_path}: {error}") from None

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("annotation.rpt", "pairs.txt", "worst.rpt"):
        (folder / stale).unlink(missing_ok=True)
    tcl = folder / "timing.tcl"
    tcl.write_text(script(netlist_path, spef_path, (liberty, *extra), design.top, folder))
    run_tool(["sta", "-no_splash", "-threads", "1", "-exit", tcl.name], folder, "sta")

    reports = {}
    for name in ("annotation.rpt", "pairs.txt", "worst.rpt"):
        path = folder / name
        if not path.is_file():
            raise StaError(f"sta wrote no {name}; see {folder / 'sta.log'}")
        reports[name] = path.read_text()
    check_annotation(reports["annotation.rpt"])

    ports, arrivals = parse_pairs(reports["pairs.txt"])
    if sorted(ports["input"]) != sorted(design.inputs):
        raise StaError("sta and the netlist reader disagree on the inputs")
    if sorted(ports["output"]) != sorted(design.outputs):
        raise StaError("sta and the netlist reader disagree on the outputs")
    reached = {arrival.end for arrival in arrivals}
    unreached = [port for port in design.outputs if port not in reached]
    if unreached:
        raise StaError(f"no input reaches output {unreached[0]}")
    worst = worst_of(arrivals)

    start, end, points, arrival = parse_path(reports["worst.rpt"])
    if abs(arrival - worst.arrival_ns) > 10 ** -DIGITS:
        raise StaError(f"the worst path ({arrival} ns) is not the latest pair "
                       f"({worst.arrival_ns} ns)")
    listed = [str(path) for path in (liberty, *extra)]
    path = {"corner": corner, "liberty": listed if extra else listed[0],
            "netlist": str(netlist_path), "spef": str(spef_path), "start": start, "end": end,
            "start_edge": points[0]["edge"], "end_edge": points[-1]["edge"],
            "arrival_ns": arrival, "driver": DRIVER, "driver_pin": DRIVER_PIN,
            "load_pf": LOAD_PF, "points": points}
    return Timing(corner=corner, liberty=liberty, netlist=netlist_path, spef=spef_path,
                  matrix=matrix(arrivals), worst=worst, path=path,
                  folder=folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ebpass.compare.sta",
                                     description="worst path of a routed block at one corner "
                                                 "by OpenSTA, as a path file")
    parser.add_argument("--netlist", required=True, help="routed Verilog netlist")
    parser.add_argument("--spef", required=True, help="parasitics of the corner")
    parser.add_argument("--corner", required=True, choices=CORNERS)
    parser.add_argument("--extra-liberty", action="append", default=[],
                        help="Liberty read after the kit's, once per file")
    parser.add_argument("--run", required=True, help="run folder for the script and reports")
    parser.add_argument("--out", required=True, help="worst path JSON")
    arguments = parser.parse_args(argv)
    try:
        timing = time_corner(arguments.netlist, arguments.spef, arguments.corner,
                             arguments.run, extra=arguments.extra_liberty)
    except StaError as error:
        print(f"sta: {error}", file=sys.stderr)
        return 2
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(timing.path, indent=2) + "\n")
    worst = timing.worst
    print(f"corner {timing.corner}: {worst.start} {worst.start_edge} to {worst.end} "
          f"{worst.end_edge}, {worst.arrival_ns:.4f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
