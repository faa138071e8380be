# ------------------------------------------------------------------------------
# budget.py  Per-stage delay budget against the characterised carry
# ------------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

from ebpass.views import liberty

ROOT = Path(__file__).resolve().parents[3]

# b xor sub, the carries of bits 0 to 6, the sum of bit 7 and the output mux
STAGES   = 10
CARRY    = "dcvspg_fa_carry_x2"
SUM      = "dcvspg_fa_sum_x2"
WIRE_PF  = 0.001
PASSES   = 20
SETTLED  = 1e-6


class BudgetError(Exception):
    pass


def per_stage(worst_delay_ns, stages=STAGES):
    if not worst_delay_ns > 0:
        raise BudgetError(f"worst delay {worst_delay_ns!r} ns is no delay")
    return worst_delay_ns / stages


def _cell(library, name):
    try:
        return library.one("cell", name)
    except liberty.LibertyError as error:
        raise BudgetError(str(error)) from None


def pin_capacitance(cell, pin):
    try:
        return float(cell.one("pin", pin).attributes["capacitance"])
    except (liberty.LibertyError, KeyError, ValueError) as error:
        raise BudgetError(f"{cell.name} pin {pin} has no capacitance: {error}") from None


def _arc(cell, output, related):
    found = [group for group in cell.one("pin", output).all("timing")
             if group.attributes.get("related_pin") == related]
    if len(found) != 1:
        raise BudgetError(f"{cell.name}: {len(found)} arcs from {related} to {output}, expected one")
    return found[0]


def carry_stage(text):
    """Worse edge of one carry stage in a chain: CI to Z at its own output slew,
    loaded by the next carry, one sum cell and the wire."""
    try:
        library = liberty.read(text)
        templates = liberty.templates_of(library)
    except liberty.LibertyError as error:
        raise BudgetError(f"cannot read the Liberty: {error}") from None
    carry, total = _cell(library, CARRY), None
    load = pin_capacitance(carry, "CI") + pin_capacitance(_cell(library, SUM), "CI") + WIRE_PF
    arc = _arc(carry, "Z", "CI")
    if arc.attributes.get("timing_sense") != "positive_unate":
        raise BudgetError(f"{CARRY} CI to Z is not positive unate")

    stages = {}
    for edge in ("rise", "fall"):
        try:
            delay_table = liberty.table(arc.one(f"cell_{edge}"), templates)
            slew_table = liberty.table(arc.one(f"{edge}_transition"), templates)
        except liberty.LibertyError as error:
            raise BudgetError(str(error)) from None

        # the stage's own output slew drives the next stage
        slew = slew_table[0][0]
        for _ in range(PASSES):
            settled = liberty.interpolate(*slew_table, slew, load)
            if abs(settled - slew) < SETTLED:
                break
            slew = settled
        else:
            raise BudgetError(f"{edge} slew of the chain does not settle in {PASSES} passes")
        stages[edge] = liberty.interpolate(*delay_table, slew, load)
    total = max(stages.values())
    return {"stage_ns": total, "rise_ns": stages["rise"], "fall_ns": stages["fall"], "load_pf": load}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def budget_lines(figures):
    lines = [f"{'corner':<16} {'worst_ns':>9} {'budget_ps':>10} {'carry_ps':>9}"]
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        try:
            worst = float(figures["delay"][corner]["worst_ns"])
        except (KeyError, TypeError, ValueError) as error:
            raise BudgetError(f"the figures have no worst delay at {corner}: {error}") from None
        liberty_path = ROOT / "lib" / f"ebpass_{corner}.lib"
        try:
            carry = carry_stage(liberty_path.read_text())
        except OSError as error:
            raise BudgetError(f"cannot read {liberty_path}: {error}") from None
        lines.append(f"{corner:<16} {worst:>9.3f} {per_stage(worst) * 1000:>10.1f} "
                     f"{carry['stage_ns'] * 1000:>9.1f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ebpass.compare.budget")
    parser.add_argument("--figures", type=Path, required=True, help="figures.json of the delay-driven run")
    parser.add_argument("--out", type=Path)
    arguments = parser.parse_args(argv)
    try:
        figures = json.loads(arguments.figures.read_text())
    except (OSError, ValueError) as error:
        raise BudgetError(f"cannot read {arguments.figures}: {error}") from None
    lines = budget_lines(figures)
    if arguments.out:
        arguments.out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        sys.exit(1)
