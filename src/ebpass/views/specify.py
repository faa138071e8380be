# ------------------------------------------------------------------------------
# specify.py  Verilog path delays from the typical Liberty
# ------------------------------------------------------------------------------

from pathlib import Path

from ebpass.views.liberty import (LibertyError, interpolate, library_name, read, table,
                                  templates_of)

CORNER  = "typ_1p20V_25C"
ROOT    = Path(__file__).resolve().parents[3]
LIBERTY = ROOT / "lib" / f"{library_name(CORNER)}.lib"

# stated point of every specify delay: input slew in ns, load in pF
SLEW = 0.035
LOAD = 0.004


def path_delays(cell, liberty=LIBERTY, slew=SLEW, load=LOAD):
    """(input, output, rise, fall) in ns for every arc of the cell, or None if it is not there.

    A Liberty file that is missing or cannot be read raises LibertyError.
    """
    try:
        text = Path(liberty).read_text()
    except OSError as error:
        raise LibertyError(f"cannot read {liberty}: {error.strerror}") from None
    library = read(text)
    templates = templates_of(library)
    cells = [group for group in library.all("cell") if group.name == cell]
    if not cells:
        return None
    delays = []
    for pin in cells[0].all("pin"):
        for timing in pin.all("timing"):
            related = timing.attributes.get("related_pin")
            if related is None:
                raise LibertyError(f"{cell}/{pin.name}: a timing group has no related_pin")
            values = []
            for kind in ("cell_rise", "cell_fall"):
                first, second, rows = table(timing.one(kind), templates)
                values.append(interpolate(first, second, rows, slew, load))
            delays.append((related, pin.name, *values))
    if not delays:
        raise LibertyError(f"{cell} has no timing arcs in {liberty}")
    return delays


def specify_lines(delays):
    lines = ["  // Typical corner, input slew "
             f"{SLEW * 1000:g} ps, load {LOAD * 1000:g} fF",
             "  specify"]
    for related, output, rise, fall in delays:
        lines.append(f"    ({related} => {output}) = ({rise:.4f}, {fall:.4f});")
    lines.append("  endspecify")
    return lines
