# ------------------------------------------------------------------------------
# usage.py  Usage rule under which the Liberty tables hold
# ------------------------------------------------------------------------------

import math
from numbers import Real

from ebpass.char.plan import LOADS_BUFFER, LOADS_DIRECT, OUTPUTS, base_name, buffered
from ebpass.passnet import CELLS
from ebpass.passnet.cells import PASS

CELL_NAMES = tuple(name + suffix for name in CELLS
                   for suffix in (("",) if name == "dpl_lu" else ("", "_x2")))


class UsageError(Exception):
    pass


# ------------------------------------------------------------------------------
# Rule numbers
# ------------------------------------------------------------------------------

# Set by the run recorded in benches/records/usage_rule.txt, which gathers the driver and
# other-load runs at typ_1p20V_25C and slow_1p08V_125C. Loads in pF, a load below the
# table's least load counting as that load.

MAX_LOAD   = {cell: (LOADS_BUFFER if buffered(cell) else LOADS_DIRECT)[-1]
              for cell in CELL_NAMES}
LEAST_LOAD = {cell: (LOADS_BUFFER if buffered(cell) else LOADS_DIRECT)[0]
              for cell in CELL_NAMES}

# heaviest over lightest output load of each unbuffered output
OTHER_LOAD_RATIO = {
    "dcvspg_xor2":     {"Z": 1.1,  "Z_N": 1.1},
    "dcvspg_mux2":     {"Z": 1.1,  "Z_N": 1.1},
    "dcvspg_fa_sum":   {"Z": 1.07, "Z_N": 1.07},
    "dcvspg_fa_carry": {"Z": 1.1,  "Z_N": 1.1},
}

# slowest transition (ns) on any pass input, checked by STA rather than here
PASS_SLEW = 0.3

# larger Liberty slope of delay over load, 1 to 21 fF at 18.6 ps, typical corner, in kohm
DRIVER_RESISTANCE = {
    "sg13g2_inv_16":      0.186,
    "sg13g2_buf_16":      0.198,
    "sg13g2_inv_8":       0.367,
    "sg13g2_buf_8":       0.391,
    "sg13g2_inv_4":       0.731,
    "sg13g2_buf_4":       0.817,
    "sg13g2_inv_2":       1.450,
    "sg13g2_buf_2":       1.531,
    "sg13g2_inv_1":       2.872,
    "sg13g2_buf_1":       2.929,
    "dcvspg_mux2_x2":     3.135,
    "dcvspg_xor2_x2":     3.137,
    "dcvspg_fa_sum_x2":   3.301,
    "dcvspg_fa_carry_x2": 3.641,
    "dpl_lu":             7.924,
}

# weakest driver allowed on each pass input
LEAST_DRIVER = {
    "dcvspg_xor2":        {"A": "sg13g2_buf_4"},
    "dcvspg_mux2":        {"A": "sg13g2_buf_8", "B": "sg13g2_buf_8"},
    "dcvspg_fa_sum":      {"A": "sg13g2_buf_4"},
    "dcvspg_fa_carry":    {"A": "sg13g2_buf_8"},
    "dcvspg_xor2_x2":     {"A": "dpl_lu"},
    "dcvspg_mux2_x2":     {"A": "dpl_lu", "B": "dpl_lu"},
    "dcvspg_fa_sum_x2":   {"A": "dpl_lu"},
    "dcvspg_fa_carry_x2": {"A": "dpl_lu"},
    "dpl_lu":             {"A": "dpl_lu", "S0": "dpl_lu", "S1": "dpl_lu"},
}

# unbuffered DCVSPG outputs, which family rule 1 keeps off pass inputs
UNBUFFERED = tuple(cell for cell in CELL_NAMES if not buffered(cell))


# ------------------------------------------------------------------------------
# Lookups
# ------------------------------------------------------------------------------

def _network(cell):
    if not isinstance(cell, str) or cell not in CELL_NAMES:
        raise UsageError(f"unknown cell {cell!r}")
    return CELLS[base_name(cell)]


def pass_variables(cell):
    network = _network(cell)
    return tuple(variable for variable in network.variables if network.roles[variable] == PASS)


def pass_pins(cell):
    """Input pins that reach a pass source, both rails of each pair."""
    return tuple(pin for variable in pass_variables(cell) for pin in (variable, variable + "_N"))


def least_driver(cell, variable):
    _network(cell)
    try:
        return LEAST_DRIVER[cell][variable]
    except KeyError:
        raise UsageError(f"{cell}: {variable!r} is not a pass input") from None


def fF(value):
    return f"{value * 1000:.3g} fF"


def _load(output, value):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise UsageError(f"{output}: load {value!r} is not a number of pF")
    if value < 0:
        raise UsageError(f"{output}: load {value!r} pF is negative")
    return float(value)


def _resistance(driver):
    if isinstance(driver, str) and driver in DRIVER_RESISTANCE:
        return DRIVER_RESISTANCE[driver]
    if isinstance(driver, str) and driver in UNBUFFERED:
        return None
    raise UsageError(f"unknown driver {driver!r}")


# ------------------------------------------------------------------------------
# Rule
# ------------------------------------------------------------------------------

def check(cell, loads, drivers):
    """Broken rules of one use of a cell, an empty list when the use is allowed.

    loads gives the load in pF on Z and Z_N, drivers the driving cell by input pin. Both
    rails of every pass input need a driver, control inputs may be left out.
    """
    network = _network(cell)
    if not isinstance(loads, dict) or not isinstance(drivers, dict):
        raise UsageError(f"{cell}: loads and drivers must be given by pin name")
    unknown = [output for output in loads if output not in OUTPUTS]
    if unknown:
        raise UsageError(f"{cell}: no output {', '.join(map(repr, unknown))}")
    missing = [output for output in OUTPUTS if output not in loads]
    if missing:
        raise UsageError(f"{cell}: no load given on {', '.join(missing)}")
    values = {output: _load(output, loads[output]) for output in OUTPUTS}

    pins = network.pin_roles()
    unknown = [pin for pin in drivers if pin not in pins]
    if unknown:
        raise UsageError(f"{cell}: no input pin {', '.join(map(repr, unknown))}")
    resistances = {pin: _resistance(driver) for pin, driver in drivers.items()}
    missing = [pin for pin in pass_pins(cell) if pin not in drivers]
    if missing:
        raise UsageError(f"{cell}: no driver given on pass input {', '.join(missing)}")

    broken = []

    # output loads
    for output in OUTPUTS:
        if values[output] > MAX_LOAD[cell] * (1 + 1e-9):
            broken.append(f"{output} carries {fF(values[output])}, over the max_capacitance "
                          f"of {fF(MAX_LOAD[cell])}")
    if cell in OTHER_LOAD_RATIO:
        floor = LEAST_LOAD[cell]
        for output, other in (("Z", "Z_N"), ("Z_N", "Z")):
            own, far = max(values[output], floor), max(values[other], floor)
            ratio = OTHER_LOAD_RATIO[cell][output]
            if not own / ratio * (1 - 1e-9) <= far <= own * ratio * (1 + 1e-9):
                broken.append(f"{other} carries {fF(values[other])} against {fF(values[output])} "
                              f"on {output}, outside the band of {ratio:g} times")

    # pass-input drivers
    for pin in pass_pins(cell):
        driver = drivers[pin]
        least = least_driver(cell, pin.removesuffix("_N"))
        if resistances[pin] is None:
            broken.append(f"{pin} is driven by {driver}, an unbuffered DCVSPG output, which "
                          f"drives gates only (family rule 1)")
        elif resistances[pin] > DRIVER_RESISTANCE[least] * (1 + 1e-9):
            broken.append(f"{pin} is driven by {driver} ({DRIVER_RESISTANCE[driver]:g} kohm), "
                          f"weaker than the least allowed driver {least} "
                          f"({DRIVER_RESISTANCE[least]:g} kohm)")
    return broken


def describe(cell):
    """The rule of a cell as plain sentences, for its datasheet."""
    network = _network(cell)
    lines = [f"Each output (Z and Z_N) may carry at most {fF(MAX_LOAD[cell])}, and no more "
             f"than the Liberty's max_capacitance at the corner."]
    if cell in OTHER_LOAD_RATIO:
        ratios = set(OTHER_LOAD_RATIO[cell].values())
        ratio = min(ratios)
        lines.append(f"The heavier of the two output loads may be at most {ratio:g} times the "
                     f"lighter, with loads below {fF(LEAST_LOAD[cell])} counted as "
                     f"{fF(LEAST_LOAD[cell])}, because the delay of each output depends on "
                     f"the load of the other and the tables hold equal loads.")
    else:
        lines.append(f"Each output comes from an inverter, so the load of the other output, up "
                     f"to {fF(MAX_LOAD[cell])}, may be chosen freely.")

    for variable in pass_variables(cell):
        least = least_driver(cell, variable)
        lines.append(f"Each rail of pass input {variable} must be driven by {least} or a "
                     f"stronger cell of the driver table (at most "
                     f"{DRIVER_RESISTANCE[least]:g} kohm), because the driver carries the "
                     f"charge that the pass network passes.")
    lines.append(f"The transition at a pass input may not exceed {PASS_SLEW * 1000:g} ps, "
                 f"because a slower edge can leave the switching point on the pass "
                 f"network's vdd - Vth plateau, where a small change of load moves the delay "
                 f"far more than the tables show.")
    controls = [variable for variable in network.variables
                if variable not in pass_variables(cell)]
    if len(controls) == 1:
        lines.append(f"Control input {controls[0]} drives gates only and may take any driver.")
    elif controls:
        names = ", ".join(controls[:-1]) + " and " + controls[-1]
        lines.append(f"Control inputs {names} drive gates only and may take any driver.")
    lines.append("An unbuffered DCVSPG output never drives a pass input (family rule 1).")
    return lines
