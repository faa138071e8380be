# ------------------------------------------------------------------------------
# table.py  Truth tables with don't-cares
# ------------------------------------------------------------------------------

from dataclasses import dataclass
from itertools import product

from ebpass.passnet.expression import ONE, ZERO, Literal
from ebpass.passnet.network import check_variable_name, variable_net


@dataclass(frozen=True)
class TruthTable:
    """The first variable is the most significant bit of the minterm number."""

    variables: tuple
    minterms:  tuple
    dontcares: tuple = ()

    def __post_init__(self):
        variables = tuple(self.variables)
        if not variables:
            raise ValueError("a truth table needs at least one variable")
        for name in variables:
            check_variable_name(name)
        if len(set(variables)) != len(variables):
            raise ValueError(f"variable listed twice in {','.join(variables)}")

        size = 1 << len(variables)
        minterms  = self._numbers("minterm", self.minterms, size)
        dontcares = self._numbers("don't-care", self.dontcares, size)
        both = set(minterms) & set(dontcares)
        if both:
            raise ValueError(f"{min(both)} is both a minterm and a don't-care")

        object.__setattr__(self, "variables", variables)
        object.__setattr__(self, "minterms", minterms)
        object.__setattr__(self, "dontcares", dontcares)

    @staticmethod
    def _numbers(kind, numbers, size):
        seen = []
        for number in numbers:
            if not isinstance(number, int) or isinstance(number, bool):
                raise ValueError(f"{kind} {number!r} is not an integer")
            if not 0 <= number < size:
                raise ValueError(f"{kind} {number} is outside 0 to {size - 1}")
            if number in seen:
                raise ValueError(f"{kind} {number} is listed twice")
            seen.append(number)
        return tuple(sorted(seen))

    @classmethod
    def from_function(cls, variables, rule, dontcares=()):
        variables = tuple(variables)
        minterms = [index for index, bits in enumerate(product((0, 1), repeat=len(variables)))
                    if index not in dontcares and rule(*bits)]
        return cls(variables, tuple(minterms), tuple(dontcares))

    @property
    def size(self):
        return 1 << len(self.variables)

    @property
    def zeros(self):
        ones = set(self.minterms) | set(self.dontcares)
        return tuple(index for index in range(self.size) if index not in ones)

    def value(self, index):
        if index in self.dontcares:
            return None
        return 1 if index in self.minterms else 0

    def bits(self, index):
        width = len(self.variables)
        return tuple((index >> (width - 1 - position)) & 1 for position in range(width))

    def assignment(self, index):
        return dict(zip(self.variables, self.bits(index)))

    def net_values(self, index):
        values = {"VDD": 1, "VSS": 0}
        for name, bit in self.assignment(index).items():
            values[variable_net(name, True)] = bit
            values[variable_net(name, False)] = 1 - bit
        return values

    def label(self, index):
        bits = self.bits(index)
        if all(len(name) == 1 for name in self.variables):
            return "".join(self.variables) + "=" + "".join(str(bit) for bit in bits)
        return " ".join(f"{name}={bit}" for name, bit in zip(self.variables, bits))

    def complement(self):
        return TruthTable(self.variables, self.zeros, self.dontcares)

    # Vector sets as integers, bit i for minterm i

    @property
    def full_mask(self):
        return (1 << self.size) - 1

    @property
    def ones_mask(self):
        return _mask(self.minterms)

    @property
    def dontcare_mask(self):
        return _mask(self.dontcares)

    @property
    def zeros_mask(self):
        return self.full_mask & ~self.ones_mask & ~self.dontcare_mask

    def variable_mask(self, position):
        """Vectors on which the variable at position is 1."""
        shift = len(self.variables) - 1 - position
        return _mask(index for index in range(self.size) if (index >> shift) & 1)

    def pass_values(self):
        """Every pass value with the vectors on which it is 1: 0, 1, then each literal."""
        values = [(ZERO, 0), (ONE, self.full_mask)]
        for position, name in enumerate(self.variables):
            high = self.variable_mask(position)
            values += [(Literal(name), high), (Literal(name, False), self.full_mask & ~high)]
        return values


def _mask(indices):
    mask = 0
    for index in indices:
        mask |= 1 << index
    return mask
