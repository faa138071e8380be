# ------------------------------------------------------------------------------
# bts.py  Binary-tree-structured pass functions of least cost
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from ebpass.passnet.expression import Literal, PassFunction, Term


@dataclass(frozen=True)
class Tree:
    """A leaf when control is None, else a split with the control next to the output."""

    transistors: int
    stack:       int
    leaf:        object = None
    control:     str | None = None
    low:         object = None
    high:        object = None

    @property
    def key(self):
        return (self.transistors, self.stack)

    def value(self):
        if self.control is None:
            return self.leaf
        return PassFunction([Term((Literal(self.control, False),), self.low.value()),
                             Term((Literal(self.control),), self.high.value())])

    def function(self):
        value = self.value()
        return value if isinstance(value, PassFunction) else PassFunction([Term((), value)])


class _Search:
    def __init__(self, table):
        self.table     = table
        self.variables = table.variables
        self.ones      = table.ones_mask
        self.zeros     = table.zeros_mask
        self.highs     = [table.variable_mask(position) for position in range(len(self.variables))]
        self.full      = table.full_mask
        self.values    = table.pass_values()
        self.memo      = {}

    def cube_mask(self, cube):
        mask = self.full
        for position, bit in enumerate(cube):
            if bit is not None:
                mask &= self.highs[position] if bit else ~self.highs[position]
        return mask

    def leaf(self, cube):
        mask = self.cube_mask(cube)
        ones, zeros = self.ones & mask, self.zeros & mask
        for value, high in self.values:
            fixed = isinstance(value, Literal) and cube[self.variables.index(value.name)] is not None
            if not fixed and not ones & ~high and not zeros & high:
                return value
        return None

    def best(self, cube):
        if cube in self.memo:
            return self.memo[cube]
        leaf = self.leaf(cube)
        if leaf is not None:
            tree = Tree(0, 0, leaf)
        else:
            # ties go to the control taken last in the variable list
            tree = None
            for position in reversed(range(len(cube))):
                if cube[position] is not None:
                    continue
                low = self.best(cube[:position] + (0,) + cube[position + 1:])
                high = self.best(cube[:position] + (1,) + cube[position + 1:])
                candidate = Tree(2 + low.transistors + high.transistors,
                                 1 + max(low.stack, high.stack), None,
                                 self.variables[position], low, high)
                if tree is None or candidate.key < tree.key:
                    tree = candidate
        self.memo[cube] = tree
        return tree


def bts(table):
    """Least BTS tree of table, fewest transistors first and then the lowest stack."""
    search = _Search(table)
    return search.best((None,) * len(table.variables))
