#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# strength.py  Drive resistance of the candidate pass-input drivers
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from common import (StudyError, command_line, kit_library, own_library, read_library,  # noqa: E402
                    write_record)
from drivers import KIT_DRIVERS, OWN_DRIVERS, look, timing_tables  # noqa: E402

# slope taken between these loads (pF) at this input slew (ns)
LIGHT = 0.001
HEAVY = 0.021
SLEW  = 0.0186


def resistance(tables_):
    """Larger slope of delay over load, in kohm."""
    slopes = [(look(tables_, kind, SLEW, HEAVY) - look(tables_, kind, SLEW, LIGHT))
              / (HEAVY - LIGHT) for kind in ("cell_rise", "cell_fall")]
    return max(slopes)


def main(argv=None):
    parser = argparse.ArgumentParser(description="drive resistance of the drivers")
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--record", help="file name under benches/records")
    arguments = parser.parse_args(argv)
    try:
        kit = read_library(kit_library(arguments.corner))
        own = read_library(own_library(arguments.corner))
        lines = [f"drive resistance (kohm) at {arguments.corner}: larger slope of cell_rise and "
                 f"cell_fall between {LIGHT * 1e3:g} and {HEAVY * 1e3:g} fF at {SLEW * 1e3:g} ps"]
        for driver in KIT_DRIVERS:
            output = "Y" if driver.startswith("sg13g2_inv_") else "X"
            value = resistance(timing_tables(*kit, driver, output, "A"))
            lines.append(f"  {driver:20} {value:.3f}")
        for driver, variable in OWN_DRIVERS.items():
            value = resistance(timing_tables(*own, driver, "Z", variable))
            lines.append(f"  {driver:20} {value:.3f}")
    except StudyError as error:
        print(f"strength: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    if arguments.record:
        command = command_line("strength.py", argv)
        write_record(arguments.record, command, lines,
                     [kit_library(arguments.corner), own_library(arguments.corner)])
    return 0


if __name__ == "__main__":
    sys.exit(main())
