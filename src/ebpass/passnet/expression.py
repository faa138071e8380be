# ------------------------------------------------------------------------------
# expression.py  Pass literals, pass terms and pass functions
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass

from ebpass.passnet.network import (VDD, VSS, RAILS, Network, Switch, check_net_name,
                                    check_variable_name, variable_net)

# ------------------------------------------------------------------------------
# Pass values
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Literal:
    name:     str
    positive: bool = True

    def __post_init__(self):
        check_variable_name(self.name)
        if not isinstance(self.positive, bool):
            raise TypeError(f"literal {self.name}: positive must be a bool")

    def complement(self):
        return Literal(self.name, not self.positive)

    @property
    def net(self):
        return variable_net(self.name, self.positive)

    def __str__(self):
        return self.name if self.positive else self.name + "'"


@dataclass(frozen=True)
class Constant:
    bit: int

    def __post_init__(self):
        if self.bit not in (0, 1) or isinstance(self.bit, bool):
            raise ValueError(f"constant must be 0 or 1, not {self.bit!r}")

    def complement(self):
        return Constant(1 - self.bit)

    @property
    def net(self):
        return VDD if self.bit else VSS

    def __str__(self):
        return str(self.bit)


ZERO = Constant(0)
ONE  = Constant(1)

# ------------------------------------------------------------------------------
# Terms and functions
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Term:
    """A series chain of nMOS. controls[0] sits next to the output, the last next to the value.

    The value is a pass variable, a constant, or a nested PassFunction hung on the inner end
    of the chain, which is how a factored or BTS form shares its outer transistors.
    """

    controls: tuple
    value:    object

    def __post_init__(self):
        controls = tuple(self.controls)
        object.__setattr__(self, "controls", controls)
        for control in controls:
            if not isinstance(control, Literal):
                raise TypeError(f"control {control!r} is not a Literal")
        if isinstance(self.value, PassFunction):
            if not controls:
                raise ValueError("a nested pass function needs at least one control")
        elif not isinstance(self.value, (Literal, Constant)):
            raise TypeError(f"pass value {self.value!r} is not a Literal, constant or PassFunction")

    @property
    def nested(self):
        return isinstance(self.value, PassFunction)

    def fbar(self):
        value = self.value.fbar() if self.nested else self.value.complement()
        return Term(self.controls, value)

    def transistors(self):
        return len(self.controls) + (self.value.transistors() if self.nested else 0)

    def depth(self):
        return len(self.controls) + (self.value.depth() if self.nested else 0)

    def __str__(self):
        joiner = "" if all(len(control.name) == 1 for control in self.controls) else " "
        return joiner.join(str(control) for control in self.controls) + f"({self.value})"


@dataclass(frozen=True)
class PassFunction:
    terms: tuple

    def __post_init__(self):
        terms = tuple(self.terms)
        object.__setattr__(self, "terms", terms)
        if not terms:
            raise ValueError("a pass function needs at least one term")
        for term in terms:
            if not isinstance(term, Term):
                raise TypeError(f"{term!r} is not a Term")

    def fbar(self):
        return PassFunction(term.fbar() for term in self.terms)

    def transistors(self):
        return sum(term.transistors() for term in self.terms)

    def depth(self):
        return max(term.depth() for term in self.terms)

    def literals(self):
        found = []
        for term in self.terms:
            found += term.controls
            if term.nested:
                found += term.value.literals()
            elif isinstance(term.value, Literal):
                found.append(term.value)
        return tuple(dict.fromkeys(found))

    def variables(self):
        return tuple(dict.fromkeys(literal.name for literal in self.literals()))

    def network(self, output, prefix):
        check_net_name(output)
        check_net_name(prefix)
        builder = _Builder(prefix)
        self._build(output, builder)

        used = {literal.net for literal in self.literals()} | set(RAILS)
        if output in used:
            raise ValueError(f"output {output} is also an input or rail net of {self}")
        for net in builder.inner:
            if net in used or net == output:
                raise ValueError(f"inner node {net} from prefix {prefix!r} clashes with a net of {self}")

        sources = tuple(dict.fromkeys(builder.sources))
        return Network(output, builder.switches, sources, builder.wires)

    def _build(self, node, builder):
        for term in self.terms:
            if term.nested:
                junction = builder.chain(term.controls, node, None)
                term.value._build(junction, builder)
            else:
                builder.chain(term.controls, node, term.value.net)

    def __str__(self):
        return " + ".join(str(term) for term in self.terms)


class _Builder:
    def __init__(self, prefix):
        self.prefix   = prefix
        self.inner    = []
        self.switches = []
        self.sources  = []
        self.wires    = []

    def node(self):
        name = f"{self.prefix}{len(self.inner) + 1}"
        self.inner.append(name)
        return name

    def chain(self, controls, output, source):
        """Chain from output to source. A source of None ends on a new junction node."""
        if not controls:
            self.wires.append((source, output))
            self.sources.append(source)
            return source

        nodes = [output] + [self.node() for _ in controls[1:]]
        end = self.node() if source is None else source
        nodes.append(end)
        if source is not None:
            self.sources.append(source)

        for index in reversed(range(len(controls))):
            self.switches.append(Switch(controls[index].net, nodes[index + 1], nodes[index]))
        return end


# ------------------------------------------------------------------------------
# Parser for the printed form
# ------------------------------------------------------------------------------

_SYMBOLS = "()+'"


def parse_function(text, variables=None):
    """Read the printed form, e.g. "C(B) + C'(A'(B) + A(B(1) + B'(D)))".

    Without variables a name is one letter and its digits (A, S0). With variables the longest
    listed name is taken at each point, so multi-letter names such as CI need the list.
    """
    tokens = _tokenize(text, variables)
    parser = _Parser(text, tokens)
    function = parser.function()
    if parser.peek() is not None:
        parser.fail("expected '+' or end of expression")
    return function


def _tokenize(text, variables):
    if variables is not None:
        names = sorted((check_variable_name(name) for name in variables), key=len, reverse=True)
    tokens = []
    position = 0
    while position < len(text):
        char = text[position]
        if char.isspace():
            position += 1
        elif char in _SYMBOLS:
            tokens.append((char, position))
            position += 1
        elif char in "01":
            tokens.append((char, position))
            position += 1
        elif char.isalpha():
            if variables is None:
                match = re.compile(r"[A-Za-z][0-9]*").match(text, position)
                name = match.group()
            else:
                name = next((name for name in names if text.startswith(name, position)), None)
                if name is None:
                    raise ValueError(f"{text!r}: unknown variable at column {position + 1}")
            tokens.append((name, position))
            position += len(name)
        else:
            raise ValueError(f"{text!r}: unexpected {char!r} at column {position + 1}")
    return tokens


class _Parser:
    def __init__(self, text, tokens):
        self.text   = text
        self.tokens = tokens
        self.index  = 0

    def peek(self, ahead=0):
        index = self.index + ahead
        return self.tokens[index][0] if index < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None or (expected is not None and token != expected):
            self.fail(f"expected {expected!r}" if expected else "unexpected end")
        self.index += 1
        return token

    def fail(self, message):
        if self.index < len(self.tokens):
            where = f"column {self.tokens[self.index][1] + 1}"
        else:
            where = "the end"
        raise ValueError(f"{self.text!r}: {message} at {where}")

    def function(self):
        terms = [self.term()]
        while self.peek() == "+":
            self.take("+")
            terms.append(self.term())
        return PassFunction(terms)

    def term(self):
        controls = []
        while self.peek() is not None and self.peek()[0].isalpha():
            controls.append(self.literal())
        self.take("(")
        value = self.leaf() if self.leaf_ahead() else self.function()
        self.take(")")
        return Term(tuple(controls), value)

    def leaf_ahead(self):
        token = self.peek()
        if token in ("0", "1"):
            return self.peek(1) == ")"
        if token is not None and token[0].isalpha():
            return self.peek(1) == ")" or (self.peek(1) == "'" and self.peek(2) == ")")
        return False

    def leaf(self):
        if self.peek() in ("0", "1"):
            return ONE if self.take() == "1" else ZERO
        return self.literal()

    def literal(self):
        name = self.take()
        if not name[0].isalpha():
            self.fail("expected a variable")
        positive = True
        if self.peek() == "'":
            self.take("'")
            positive = False
        return Literal(name, positive)
