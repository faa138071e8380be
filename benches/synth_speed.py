#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# synth_speed.py  Run times of synth on random functions
# ------------------------------------------------------------------------------

import argparse
import random
import sys
import time

from ebpass.passnet import TruthTable, synthesise
from ebpass.passnet.cover import NODE_LIMIT

SEED  = 1
SIZES = (4, 6, 8)
COUNT = 5
NAMES = "ABCDEFGH"


def functions(size, count, seed=SEED):
    """Fixed-seed tables with each vector a 1 at even odds and no don't-cares."""
    generator = random.Random(seed * 100 + size)
    variables = tuple(NAMES[:size])
    for _ in range(count):
        minterms = [index for index in range(1 << size) if generator.random() < 0.5]
        yield TruthTable(variables, tuple(minterms))


def measure(table, style, node_limit):
    start = time.perf_counter()
    form = synthesise(table, (style,), node_limit)[0]
    return time.perf_counter() - start, form


def main(argv=None):
    parser = argparse.ArgumentParser(description="synth run times on fixed-seed functions")
    parser.add_argument("--sizes", default=",".join(map(str, SIZES)))
    parser.add_argument("--count", type=int, default=COUNT)
    parser.add_argument("--node-limit", type=int, default=NODE_LIMIT)
    arguments = parser.parse_args(argv)
    sizes = [int(size) for size in arguments.sizes.split(",")]

    print(f"seed {SEED}, {arguments.count} functions a size, node limit {arguments.node_limit}")
    print(f"{'vars':>4}  {'style':<8} {'mean s':>8} {'max s':>8} {'transistors':>12} "
          f"{'stack':>6} {'proved':>7} {'proof':>6}")
    failed = 0
    for size in sizes:
        tables = list(functions(size, arguments.count))
        for style in ("bts", "minimal"):
            times, transistors, stacks, proved, passed = [], [], [], 0, 0
            for table in tables:
                seconds, form = measure(table, style, arguments.node_limit)
                times.append(seconds)
                transistors.append(form.gate.transistors["f"])
                stacks.append(form.stack_height)
                proved += bool(form.proved_minimal)
                passed += form.passed
            failed += len(tables) - passed
            proved_text = f"{proved}/{len(tables)}" if style == "minimal" else "-"
            print(f"{size:>4}  {style:<8} {sum(times) / len(times):>8.3f} {max(times):>8.3f} "
                  f"{sum(transistors) / len(transistors):>12.1f} {max(stacks):>6} "
                  f"{proved_text:>7} {passed}/{len(tables)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
