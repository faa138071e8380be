# ------------------------------------------------------------------------------
# energy_spice.py  Workload energy by ngspice and by OpenSTA
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from ebpass.char.deck import OPTIONS
from ebpass.compare import energy, sta
from ebpass.compare.spice import (Comparison, SpiceError, deck_text, echo_lines, evaluate,
                                  hold_lines, measures_control, number, run_ngspice, waves)

VECTORS    = 10         # the workload's first; all 50 take about 20 min of ngspice
PERIOD     = 2e-9       # s per vector, the testbench's default period_ns
SEED       = 1
STEP       = 1e-12
MAX_STEP   = 1e-10
MARGIN     = 1e-11      # s simulated past the last measure, which fails at the very end
FIELDS     = ("s0", "s1", "m", "sub", "ci")
WIDTH      = 8
WORD       = (1 << 32) - 1

# trtol at ngspice's default of 7 rather than the characterisation's 0.15: the run takes
# under half as long and the supply charge moves by under 0.1 %
ENERGY_OPTIONS = re.sub(r"trtol=\S+", "trtol=7", OPTIONS)


# ------------------------------------------------------------------------------
# Workload
# ------------------------------------------------------------------------------

def next_random(state):
    state ^= (state << 13) & WORD
    state ^= state >> 17
    return state ^ ((state << 5) & WORD)


def workload(count=VECTORS, seed=SEED):
    """The testbench's workload vectors: two xorshift draws each, the select code from
    bits 31 to 27 of the first and the operands from bits 15 to 0 of the second."""
    state = seed if seed else 0x2545F491
    vectors = []
    for _ in range(count):
        state = next_random(state)
        code = state >> 27
        vector = {name: code >> (4 - position) & 1 for position, name in enumerate(FIELDS)}
        state = next_random(state)
        vector["a"] = state >> 8 & 0xFF
        vector["b"] = state & 0xFF
        vectors.append(vector)
    return vectors


def port_bits(vector):
    bits = {name: vector[name] for name in FIELDS}
    for name in ("a", "b"):
        bits.update({f"{name}[{bit}]": vector[name] >> bit & 1 for bit in range(WIDTH)})
    return bits


def model(vector):
    """y and co of the slice, as the testbench's function table gives them."""
    a, b = vector["a"], vector["b"]
    total = a + (b ^ (0xFF if vector["sub"] else 0)) + vector["ci"]
    logic = (a ^ b, a | b, ~(a & b) & 0xFF, 0)[vector["s0"] << 1 | vector["s1"]]
    return (total & 0xFF if vector["m"] else logic), total >> 8


def check_model(design, vectors):
    """The zero-delay netlist must compute the slice's function on every vector."""
    inputs = set(port_bits(workload(1)[0]))
    outputs = {"co", *(f"y[{bit}]" for bit in range(WIDTH))}
    if set(design.netlist.inputs) != inputs or set(design.netlist.outputs) != outputs:
        raise SpiceError(f"{design.top} does not have the ports of the lu8 slice")
    for index, vector in enumerate(vectors):
        values = evaluate(design, port_bits(vector))
        y = sum(values[f"y[{bit}]"] << bit for bit in range(WIDTH))
        expected = model(vector)
        if (y, values["co"]) != expected:
            raise SpiceError(f"vector {index}: the netlist gives y={y:02x} co={values['co']}, "
                             f"the slice y={expected[0]:02x} co={expected[1]}")


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class SpiceEnergy:
    total:   float      # J from VDD over every vector
    leakage: float      # J, the operating-point supply current of each vector over its period
    vectors: int
    period:  float


def energy_deck(bench, liberty, vectors, period, title):
    """One transient over every vector for the supply charge, then an operating point of
    each vector for its leakage, because stack nodes left by glitches take far longer
    than a period to settle and keep the supply current well above leakage."""
    vdd = bench.corner.vdd
    events = [(index * period, bits) for index, bits in enumerate(vectors)]
    points = waves(events, bench.design.netlist.inputs, vdd)
    end = len(vectors) * period
    leaks = [f"leak_{index}" for index in range(len(vectors))]
    names = ["charge", *leaks]
    control = measures_control(names) + [
        f"tran {number(STEP)} {number(end + MARGIN)} 0 {number(MAX_STEP)}",
        f"meas tran charge integ i(vvdd) from=0 to={number(end)}",
        *echo_lines(["charge"]), "destroy all"]
    for name, bits in zip(leaks, vectors):
        control += [*hold_lines(bench, liberty, bits), "op", f"let {name} = i(vvdd)",
                    *echo_lines([name]), "destroy all"]
    return deck_text(bench, liberty, points, control, title, ENERGY_OPTIONS), names


def spice_energy(bench, liberty, vectors, folder, period=PERIOD, label="energy"):
    """Supply energy of the vectors by ngspice, each held for one period; vectors map
    every input port to a bit."""
    if not vectors:
        raise SpiceError("no vector to simulate")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    title = (f"{bench.design.top} energy of {len(vectors)} vectors at {bench.corner.name}")
    text, names = energy_deck(bench, liberty, vectors, period, title)
    deck_path = folder / f"{label}.sp"
    deck_path.write_text(text)
    values = run_ngspice(deck_path, names)
    vdd = bench.corner.vdd
    total = -vdd * values["charge"]
    leakage = -vdd * period * sum(values[name] for name in names[1:])
    if leakage <= 0:
        raise SpiceError(f"leakage {leakage:.4g} J is not positive in {deck_path}")
    if total <= 0:
        raise SpiceError(f"supply energy {total:.4g} J is not positive in {deck_path}")
    return SpiceEnergy(total, leakage, len(vectors), period)


# ------------------------------------------------------------------------------
# VCD and OpenSTA
# ------------------------------------------------------------------------------

def vcd_text(design, vectors, period, scope=None):
    """Every net of the zero-delay evaluation, one change per vector at most."""
    nets = design.nets()
    codes = {}
    for index, net in enumerate(nets):
        code, value = "", index
        while True:
            code += chr(33 + value % 94)
            value //= 94
            if not value:
                break
        codes[net] = code
    lines = ["$timescale 1ps $end", f"$scope module {scope or design.top} $end"]
    lines += [f"$var wire 1 {codes[net]} {vcd_name(net)} $end" for net in nets]

    # OpenSTA annotates pins, so every instance gets a scope whose pins share the net codes
    for instance in design.netlist.instances:
        lines.append(f"$scope module {instance.name} $end")
        lines += [f"$var wire 1 {codes[net]} {pin} $end"
                  for pin, net in instance.pins.items() if net]
        lines.append("$upscope $end")
    lines += ["$upscope $end", "$enddefinitions $end"]
    previous = {}
    for index, bits in enumerate(vectors):
        values = evaluate(design, bits)
        changes = [f"{values[net]}{codes[net]}" for net in nets
                   if previous.get(net) != values[net]]
        lines.append(f"#{round(index * period * 1e12)}")
        if index == 0:
            lines += ["$dumpvars", *changes, "$end"]
        else:
            lines += changes
        previous = values
    lines.append(f"#{round(len(vectors) * period * 1e12)}")
    return "\n".join(lines) + "\n"


def vcd_name(net):
    """Bus bits as name [bit], the form VCD readers split; other names escaped when needed."""
    match = re.fullmatch(r"(\S+)\[(\d+)\]", net)
    if match:
        return f"{match.group(1)} [{match.group(2)}]"
    return net


def sta_energy(path, bench, vectors, folder, period=PERIOD):
    """OpenSTA's energy of the vectors: report_power from a zero-delay VCD, times the time."""
    if (path.driver, path.driver_pin, path.load_pf) != (sta.DRIVER, sta.DRIVER_PIN, sta.LOAD_PF):
        raise SpiceError(f"the path's ports ({path.driver} {path.driver_pin}, {path.load_pf} pF) "
                         "are not those of the power run")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vcd = folder / "zero_delay.vcd"
    vcd.write_text(vcd_text(bench.design, vectors, period))
    try:
        watts = energy.power(path.netlist, path.spef, path.liberty, vcd, folder, scope=bench.design.top)
    except energy.EnergyError as error:
        raise SpiceError(str(error)) from None
    time = len(vectors) * period
    return {**{f"{group}_w": watts[group] for group in energy.GROUPS},
            "total_j": watts["total"] * time, "leakage_j": watts["leakage"] * time}


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def compare(path, bench, folder, count=VECTORS, period=PERIOD):
    """Energy of the first workload vectors by ngspice and by OpenSTA."""
    vectors = workload(count)
    check_model(bench.design, vectors)
    bits = [port_bits(vector) for vector in vectors]
    spice = spice_energy(bench, path.liberty, bits, folder, period)
    reference = sta_energy(path, bench, bits, Path(folder) / "sta", period)
    comparison = Comparison("energy", spice.total, reference["total_j"], "J")
    return {"vectors": count, "period_ns": period * 1e9,
            "spice_total_j": spice.total, "spice_leakage_j": spice.leakage,
            "spice_leakage_share": spice.leakage / spice.total,
            "opensta_total_j": reference["total_j"],
            "opensta_leakage_j": reference["leakage_j"],
            "opensta_leakage_share": reference["leakage_j"] / reference["total_j"],
            "opensta_power_w": {key: reference[key] for key in
                                ("internal_w", "switching_w", "leakage_w", "total_w")},
            **comparison.record()}
