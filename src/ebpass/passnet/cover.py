# ------------------------------------------------------------------------------
# cover.py  Pass prime implicants and least covers
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

from ebpass.passnet.expression import ZERO, Literal, PassFunction, Term

NODE_LIMIT = 100000

# ------------------------------------------------------------------------------
# Pass implicants
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Implicant:
    """P(V): a product of controls passing V.

    fixed and bits hold the cube, bit j standing for variable len(variables) - 1 - j.
    dc_high and dc_low are the don't-care vectors of the cube on which V is 1 and 0. Two
    implicants may share a cover only if neither passes 1 where the other passes 0.
    """

    fixed:   int
    bits:    int
    value:   object
    mask:    int
    cover:   int
    dc_high: int
    dc_low:  int

    @property
    def transistors(self):
        return bin(self.fixed).count("1")

    def controls(self, variables):
        width = len(variables)
        literals = []
        for position, name in enumerate(variables):
            bit = 1 << (width - 1 - position)
            if self.fixed & bit:
                literals.append(Literal(name, bool(self.bits & bit)))
        return tuple(literals)

    def term(self, variables):
        return Term(self.controls(variables), self.value)

    def fights(self, high, low):
        return bool(self.dc_high & low or self.dc_low & high)


def implicants(table):
    """Candidates of a least cover, by the modified Quine-McCluskey method.

    For each pass value V the vectors where f equals V, or does not matter, are merged into
    cubes pairwise, one variable at a time. A cube is dropped when it merges with a partner that
    holds no don't-care, because the merged cube then passes V on more care vectors at the
    cost of fewer controls and joins nothing new. Without don't-cares the survivors are the pass
    prime implicants. A cube that fixes the variable of V is a constant in disguise and is left
    to the constant lists.
    """
    width = len(table.variables)
    ones, zeros, dontcares = table.ones_mask, table.zeros_mask, table.dontcare_mask
    care = ones | zeros
    everything = (1 << width) - 1

    found = []
    seen = set()
    for value, high in table.pass_values():
        agree = (ones & high) | (zeros & ~high & table.full_mask) | dontcares
        own = 0
        if isinstance(value, Literal):
            own = 1 << (width - 1 - table.variables.index(value.name))

        level = {(everything, index): 1 << index
                 for index in range(table.size) if agree >> index & 1}
        while level:
            merged = {}
            dropped = set()
            for (fixed, bits), mask in level.items():
                bit = fixed
                while bit:
                    lowest = bit & -bit
                    bit ^= lowest
                    if bits & lowest:
                        continue
                    partner = (fixed, bits | lowest)
                    if partner not in level:
                        continue
                    partner_mask = level[partner]
                    merged[(fixed & ~lowest, bits)] = mask | partner_mask
                    if not partner_mask & dontcares:
                        dropped.add((fixed, bits))
                    if not mask & dontcares:
                        dropped.add(partner)
            for (fixed, bits), mask in level.items():
                if (fixed, bits) in dropped or fixed & own or not mask & care:
                    continue
                dc_high = mask & dontcares & high
                identity = (fixed, bits, dc_high)
                if identity in seen:
                    continue
                seen.add(identity)
                found.append(Implicant(fixed, bits, value, mask, mask & care, dc_high,
                                       mask & dontcares & ~high))
            level = merged
    return found


# ------------------------------------------------------------------------------
# Least cover by branch and bound
# ------------------------------------------------------------------------------


@dataclass
class Cover:
    implicants:  list
    transistors: int
    stack:       int
    proved:      bool
    nodes:       int

    def function(self, variables):
        if not self.implicants:
            return PassFunction([Term((), ZERO)])
        return PassFunction([implicant.term(variables) for implicant in self.implicants])


class _BranchAndBound:
    def __init__(self, candidates, care, node_limit):
        self.candidates = candidates
        self.care       = care
        self.node_limit = node_limit
        self.nodes      = 0
        self.stopped    = False
        self.best       = None
        self.best_key   = None

        vectors = list(_bits(care))
        covering = {vector: [] for vector in vectors}
        for number, candidate in enumerate(candidates):
            for vector in _bits(candidate.cover & care):
                covering[vector].append(number)

        # branch on the vector with fewest candidates
        self.vectors = sorted(vectors, key=lambda vector: (len(covering[vector]), vector))
        self.covering = covering
        self.reach = {}
        self.cheapest = {}
        self.share = {}
        for vector, numbers in covering.items():
            reach = 0
            for number in numbers:
                reach |= candidates[number].cover
            self.reach[vector] = reach
            if numbers:
                self.cheapest[vector] = min(candidates[number].transistors for number in numbers)
                self.share[vector] = min(candidates[number].transistors
                                         / (candidates[number].cover & care).bit_count()
                                         for number in numbers)

    @staticmethod
    def key(chosen):
        return (sum(candidate.transistors for candidate in chosen),
                max((candidate.transistors for candidate in chosen), default=0))

    def offer(self, chosen):
        key = self.key(chosen)
        if self.best_key is None or key < self.best_key:
            self.best, self.best_key = list(chosen), key

    def greedy(self):
        """A first cover: the implicant of least cost per newly covered vector, repeated."""
        covered = high = low = 0
        chosen = []
        while self.care & ~covered:
            uncovered = self.care & ~covered
            pick, pick_ratio = None, None
            for candidate in self.candidates:
                gain = (candidate.cover & uncovered).bit_count()
                if not gain or candidate.fights(high, low):
                    continue
                ratio = (candidate.transistors / gain, candidate.transistors)
                if pick is None or ratio < pick_ratio:
                    pick, pick_ratio = candidate, ratio
            if pick is None:
                return
            chosen.append(pick)
            covered |= pick.cover
            high |= pick.dc_high
            low |= pick.dc_low

        # drop implicants that the others cover, dearest first
        for candidate in sorted(chosen, key=lambda candidate: -candidate.transistors):
            rest = [other for other in chosen if other is not candidate]
            union = 0
            for other in rest:
                union |= other.cover
            if not self.care & ~union:
                chosen = rest
        self.offer(chosen)

    def lower_bound(self, covered, spent):
        """Bound on the cost of the vectors still open.

        Vectors no two of which share a candidate need one implicant each, and every vector
        costs at least the least share of an implicant's transistors over the vectors it covers.
        Where neither prunes, the dearer dual ascent is tried.
        """
        independent = 0
        shares = 0.0
        blocked = covered
        for vector in self.vectors:
            if covered >> vector & 1:
                continue
            shares += self.share[vector]
            if not blocked >> vector & 1:
                independent += self.cheapest[vector]
                blocked |= self.reach[vector]
        bound = max(independent, math.ceil(shares - 1e-9))
        if spent + bound < self.best_key[0]:
            bound = max(bound, self.dual_bound(covered))
        return bound

    def dual_bound(self, covered):
        """Dual ascent: each open vector takes what its candidates have left."""
        left = {}
        total = 0
        for vector in self.vectors:
            if covered >> vector & 1:
                continue
            numbers = self.covering[vector]
            price = min(left.get(number, self.candidates[number].transistors) for number in numbers)
            if price <= 0:
                continue
            total += price
            for number in numbers:
                left[number] = left.get(number, self.candidates[number].transistors) - price
        return total

    def search(self, start, covered, high, low, chosen, transistors, stack):
        if self.stopped:
            return
        self.nodes += 1
        if self.nodes > self.node_limit:
            self.stopped = True
            return

        while start < len(self.vectors) and covered >> self.vectors[start] & 1:
            start += 1
        if start == len(self.vectors):
            self.offer(chosen)
            return

        if self.best_key is not None:
            bound = transistors + self.lower_bound(covered, transistors)
            if (bound, stack) >= self.best_key:
                return

        uncovered = self.care & ~covered
        options = []
        for number in self.covering[self.vectors[start]]:
            candidate = self.candidates[number]
            if candidate.fights(high, low):
                continue
            gain = (candidate.cover & uncovered).bit_count()
            options.append((candidate.transistors / gain, candidate.transistors, number))
        options.sort()

        for _, _, number in options:
            candidate = self.candidates[number]
            chosen.append(candidate)
            self.search(start + 1, covered | candidate.cover, high | candidate.dc_high,
                        low | candidate.dc_low, chosen, transistors + candidate.transistors,
                        max(stack, candidate.transistors))
            chosen.pop()
            if self.stopped:
                return


def least_cover(candidates, care, node_limit=NODE_LIMIT):
    """Cover of every care vector with fewest transistors, then the lowest stack.

    No two chosen implicants pass different values on any vector. proved is False when the
    search stopped at node_limit, and the best cover found by then is returned.
    """
    if not isinstance(node_limit, int) or isinstance(node_limit, bool) or node_limit < 1:
        raise ValueError(f"node limit must be a whole number of at least 1, not {node_limit!r}")
    search = _BranchAndBound(list(candidates), care, node_limit)
    uncoverable = [vector for vector in search.vectors if not search.covering[vector]]
    if uncoverable:
        raise ValueError(f"no implicant covers vector {min(uncoverable)}")
    search.greedy()
    search.search(0, 0, 0, 0, [], 0, 0)
    if search.best is None:
        raise ValueError("no cover passes a single value on every vector")
    ordered = sorted(search.best, key=lambda implicant: (implicant.transistors,
                                                         -implicant.fixed, implicant.bits))
    transistors, stack = search.best_key
    return Cover(ordered, transistors, stack, not search.stopped, search.nodes)


def _bits(mask):
    while mask:
        lowest = mask & -mask
        yield lowest.bit_length() - 1
        mask ^= lowest


def minimal(table, node_limit=NODE_LIMIT):
    care = table.ones_mask | table.zeros_mask
    if not care:
        return Cover([], 0, 0, True, 0)
    return least_cover(implicants(table), care, node_limit)
