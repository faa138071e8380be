# ------------------------------------------------------------------------------
# energy.py  Energy per operation of a routed block
# ------------------------------------------------------------------------------

import json
import os
import re
from dataclasses import dataclass
from pathlib import Path

from ebpass.compare import netlist as verilog
from ebpass.compare import sta
from ebpass.compare.sta import StaError, check_annotation, existing, run_tool

ROOT     = Path(__file__).resolve().parents[3]
BENCH    = ROOT / "tb" / "lu8_tb.v"
DUMP     = ROOT / "tb" / "lu8_dump.v"
BENCHTOP = "lu8_tb"
DUMPTOP  = "lu8_dump"
SCOPE    = "lu8_tb/dut"
WORKLOAD = ("+test=workload", "+seed=1")
MODELS   = ("sg13g2_stdcell.v", "sg13g2_udp.v")
KIT      = "ihp-sg13g2"
GROUPS   = ("internal", "switching", "leakage", "total")
UNITS    = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}


class EnergyError(Exception):
    pass


@dataclass
class Simulation:
    vcd:        Path
    operations: int
    time_ns:    float


@dataclass
class Energy:
    corner:     str
    liberty:    Path
    netlist:    Path
    spef:       Path
    vcd:        Path
    operations: int
    time_ns:    float
    power_w:    dict

    def per_operation_pj(self, group="total"):
        return self.power_w[group] * self.time_ns * 1e3 / self.operations


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise EnergyError("PDK_ROOT is not set, so the kit cell models cannot be found")
    folder = Path(root) / KIT / "libs.ref" / "sg13g2_stdcell" / "verilog"
    return [existing(folder / name, "kit cell model", EnergyError) for name in MODELS]


COUNT  = re.compile(r"^checked (\d+) vectors, (\d+) errors$", re.M)
FINISH = re.compile(r"\$finish called at (\d+) \((\d+)(s|ms|us|ns|ps|fs)\)")


def parse_bench(text):
    """Operation count from the bench and simulated time from the simulator."""
    if re.search(r"^BENCH FAIL", text, re.M):
        raise EnergyError("the bench printed BENCH FAIL")
    if not re.search(r"^BENCH PASS$", text, re.M):
        raise EnergyError("the bench printed no BENCH PASS")
    counts = COUNT.findall(text)
    finishes = FINISH.findall(text)
    if len(counts) != 1 or len(finishes) != 1:
        raise EnergyError("the bench output holds no single vector count and finish time")
    operations, errors = (int(value) for value in counts[0])
    if operations <= 0 or errors:
        raise EnergyError(f"the bench checked {operations} vectors with {errors} errors")
    ticks, scale, unit = finishes[0]
    return operations, int(ticks) * int(scale) * UNITS[unit]


def vcd_span(path):
    """First and last time stamp of a VCD, in ns."""
    scale = None
    first = last = None
    with open(path) as stream:
        header = ""
        for line in stream:
            header += line
            if "$enddefinitions" in line:
                break
        match = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", header)
        if not match:
            raise EnergyError(f"{path} has no time scale")
        scale = int(match.group(1)) * UNITS[match.group(2)]
        for line in stream:
            if line.startswith("#"):
                stamp = int(line[1:])
                first = stamp if first is None else first
                last = stamp
    if first is None:
        raise EnergyError(f"{path} holds no time stamp")
    return first * scale, last * scale


def simulate(netlist_path, folder, bench=BENCH, plusargs=WORKLOAD):
    """Zero-delay gate-level run of the bench, dumped by the dump module, one vvp process."""
    netlist_path = existing(netlist_path, "netlist", EnergyError)
    bench = existing(bench, "bench", EnergyError)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vcd = folder / "dump.vcd"
    vcd.unlink(missing_ok=True)

    # The kit models carry zero specify delays, and -gno-specify keeps them out anyway,
    # so the dump holds the functional toggles only, without glitches
    sources = [bench, DUMP, netlist_path, *models()]
    run_tool(["iverilog", "-g2005", "-gno-specify", "-o", "bench.vvp", "-s", BENCHTOP,
              "-s", DUMPTOP, *map(str, sources)], folder, "iverilog", EnergyError)
    log = run_tool(["vvp", "-n", "bench.vvp", *plusargs, f"+vcd={vcd}"], folder, "vvp",
                   EnergyError)
    operations, time_ns = parse_bench(log)
    if not vcd.is_file():
        raise EnergyError(f"the dump module wrote no VCD; see {folder / 'vvp.log'}")
    first, last = vcd_span(vcd)
    if first != 0 or abs(last - time_ns) > 1e-6:
        raise EnergyError(f"the VCD spans {first} to {last} ns, not the {time_ns} ns run")
    return Simulation(vcd=vcd, operations=operations, time_ns=time_ns)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def script(netlist, spef, liberty, top, vcd, folder, scope=SCOPE):
    folder = Path(folder)
    return sta.preamble(netlist, spef, liberty, top, folder) + f"""\
read_vcd -scope {scope} {{{vcd}}}
report_activity_annotation > {{{folder / "activity.rpt"}}}
report_power -digits 9 -format json > {{{folder / "power.json"}}}
"""


ACTIVITY = re.compile(r"^(vcd|unannotated|input|user|constant|propagated|clock|unknown)"
                      r"\s+(\d+)$")


def check_activity(text, scope=SCOPE):
    counts = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = ACTIVITY.match(line.strip())
        if not match:
            raise EnergyError(f"cannot read activity line {line!r}")
        counts[match.group(1)] = int(match.group(2))
    if counts.get("vcd", 0) == 0:
        raise EnergyError(f"the VCD annotates no pin under scope {scope}")
    if counts.get("unannotated", 1):
        raise EnergyError(f"pins left without VCD activity: {counts}")


def parse_power(text):
    try:
        report = json.loads(text)
        total = report["Total"]
        power = {group: float(total[group]) for group in GROUPS}
    except (ValueError, KeyError, TypeError) as error:
        raise EnergyError(f"cannot read the power report: {error}") from None
    if any(value < 0 for value in power.values()) or power["total"] <= 0:
        raise EnergyError(f"the power report is not positive: {power}")
    if abs(sum(power[group] for group in GROUPS[:3]) - power["total"]) > 1e-6 * power["total"]:
        raise EnergyError("the power groups do not add up to the total")
    return power


def power(netlist_path, spef_path, liberty, vcd, folder, scope=SCOPE):
    netlist_path = existing(netlist_path, "netlist", EnergyError)
    spef_path = existing(spef_path, "SPEF", EnergyError)
    liberty = tuple(existing(path, "Liberty", EnergyError) for path in sta.libraries(liberty))
    vcd = existing(vcd, "VCD", EnergyError)
    try:
        top = verilog.read(netlist_path).top
    except verilog.NetlistError as error:
        raise EnergyError(f"{netlist_path}: {error}") from None

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    names = ("annotation.rpt", "activity.rpt", "power.json")
    for name in names:
        (folder / name).unlink(missing_ok=True)
    tcl = folder / "power.tcl"
    tcl.write_text(script(netlist_path, spef_path, liberty, top, vcd, folder, scope))
    run_tool(["sta", "-no_splash", "-threads", "1", "-exit", tcl.name], folder, "sta",
             EnergyError)
    reports = {}
    for name in names:
        if not (folder / name).is_file():
            raise EnergyError(f"sta wrote no {name}; see {folder / 'sta.log'}")
        reports[name] = (folder / name).read_text()
    try:
        check_annotation(reports["annotation.rpt"])
    except StaError as error:
        raise EnergyError(str(error)) from None
    check_activity(reports["activity.rpt"], scope)
    return parse_power(reports["power.json"])


def energy(netlist_path, spef_path, corner, liberty, simulation, folder):
    watts = power(netlist_path, spef_path, liberty, simulation.vcd, folder)
    return Energy(corner=corner, liberty=Path(liberty).resolve(),
                  netlist=Path(netlist_path).resolve(), spef=Path(spef_path).resolve(),
                  vcd=simulation.vcd, operations=simulation.operations,
                  time_ns=simulation.time_ns, power_w=watts)
