# ------------------------------------------------------------------------------
# netlist.py  Structural netlists of lu8 and its routed block
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

from ebpass.passnet import CELLS as NETWORKS
from ebpass.passnet.cells import CONTROL, PASS

STRUCTURES = ("ripple",)
SUFFIX     = "_n"


class NetlistError(Exception):
    pass


@dataclass
class Instance:
    name:  str
    cell:  str
    pins:  dict
    group: str = ""


@dataclass
class Design:
    name:      str
    inputs:    list = field(default_factory=list)
    outputs:   list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def ports(self):
        return self.inputs + self.outputs


def base(cell):
    return cell.removesuffix("_x2")


def drive(cell):
    return 2 if cell.endswith("_x2") else 1


def pair(name, index=None):
    """True and complement rails of one signal, as port bits or wires."""
    if index is None:
        return name, name + SUFFIX
    return f"{name}[{index}]", f"{name}{SUFFIX}[{index}]"


def connect(cell, inputs, output):
    """Pin map of a dual-rail cell from variable pairs and the output pair."""
    network = NETWORKS[base(cell)]
    pins = {}
    for variable in network.variables:
        pins[variable], pins[variable + "_N"] = inputs[variable]
    pins["Z"], pins["Z_N"] = output
    return pins


# ------------------------------------------------------------------------------
# lu8 structures
# ------------------------------------------------------------------------------

BIT_CELLS = ("dcvspg_xor2", "dcvspg_fa_carry_x2", "dcvspg_fa_sum_x2", "dpl_lu", "dcvspg_mux2_x2")
BUSES     = ("a", "b")
SCALARS   = ("ci", "sub", "m", "s0", "s1")


def ripple_bit(index, bits, carry):
    """Cells of one bit, in row order, and the carry it passes on."""
    a, b = pair("a", index), pair("b", index)
    operand = (f"operand_{index}", f"operand{SUFFIX}_{index}")
    total = (f"sum_{index}", f"sum{SUFFIX}_{index}")
    logic = (f"logic_{index}", f"logic{SUFFIX}_{index}")
    last = index == bits - 1
    carry_out = pair("co") if last else (f"carry_{index + 1}", f"carry{SUFFIX}_{index + 1}")
    group = f"bit{index}"

    cells = [
        Instance(f"{group}_xor", "dcvspg_xor2",
                 connect("dcvspg_xor2", {"A": b, "B": pair("sub")}, operand), group),
        Instance(f"{group}_carry", "dcvspg_fa_carry_x2",
                 connect("dcvspg_fa_carry", {"A": a, "B": operand, "CI": carry}, carry_out), group),
        Instance(f"{group}_sum", "dcvspg_fa_sum_x2",
                 connect("dcvspg_fa_sum", {"A": a, "B": operand, "CI": carry}, total), group),
        Instance(f"{group}_lu", "dpl_lu",
                 connect("dpl_lu", {"A": a, "B": b, "S0": pair("s0"), "S1": pair("s1")}, logic),
                 group),
        Instance(f"{group}_mux", "dcvspg_mux2_x2",
                 connect("dcvspg_mux2", {"S": pair("m"), "A": logic, "B": total},
                         pair("y", index)), group),
    ]
    return cells, carry_out


def lu8(structure="ripple", bits=8):
    if structure not in STRUCTURES:
        raise NetlistError(f"unknown structure {structure}; known: {', '.join(STRUCTURES)}")
    if bits < 1:
        raise NetlistError(f"{bits} bits: a slice needs at least one")

    design = Design("lu8_dual")
    for bus in BUSES:
        for index in range(bits):
            design.inputs += pair(bus, index)
    for name in SCALARS:
        design.inputs += pair(name)
    design.outputs = [rail for index in range(bits) for rail in pair("y", index)] + list(pair("co"))

    carry = pair("ci")
    for index in range(bits):
        cells, carry = ripple_bit(index, bits, carry)
        design.instances += cells
    return design


# ------------------------------------------------------------------------------
# Routed block: lu8 and a row of the cells it leaves out
# ------------------------------------------------------------------------------

def unused_cells(design, library):
    used = {instance.cell for instance in design.instances}
    return [cell for cell in library if cell not in used]


def spare_row(cells):
    """A chain through every given cell: each output enters the next cell on a control
    input, the other inputs come from spare ports, and the last cell drives the spare
    output ports, so it must be a drive-2 cell."""
    if not cells:
        return [], [], []
    ordered = sorted(cells, key=drive)
    if drive(ordered[-1]) != 2:
        raise NetlistError("the spare row needs a drive-2 cell to drive its ports")

    inputs, instances = [], []
    chained = None
    for position, cell in enumerate(ordered):
        network = NETWORKS[base(cell)]
        controls = [variable for variable in network.variables
                    if network.roles[variable] == CONTROL]
        if chained is not None and not controls:
            raise NetlistError(f"{cell} has no control input to take the chain")
        pins = {}
        for variable in network.variables:
            if chained is not None and variable == controls[-1]:
                pins[variable] = chained
                continue
            port = pair(f"spare_{variable.lower()}")
            if port[0] not in inputs:
                inputs += port
            pins[variable] = port
        last = position == len(ordered) - 1
        name = f"spare_{base(cell).split('_', 1)[1]}"
        output = pair("spare_z") if last else (f"{name}_z", f"{name}_z{SUFFIX}")
        instances.append(Instance(name, cell, connect(cell, pins, output), "spare"))
        chained = output
    return inputs, list(pair("spare_z")), instances


def block(design, library, name="lu8_block"):
    inputs, outputs, instances = spare_row(unused_cells(design, library))
    return Design(name, design.inputs + inputs, design.outputs + outputs,
                  design.instances + instances)


# ------------------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------------------

def _buses(ports):
    """Ports grouped into buses, in first appearance, with their widths."""
    found = {}
    for port in ports:
        name, _, index = port.partition("[")
        width = int(index.rstrip("]")) + 1 if index else 0
        found[name] = max(found.get(name, 0), width)
    return found


def verilog(design, generator):
    ports = _buses(design.ports())
    wires = []
    for instance in design.instances:
        for net in instance.pins.values():
            if net.partition("[")[0] not in ports and net not in wires:
                wires.append(net)

    lines = [f"// Generated by {generator}. Do not edit.",
             f"module {design.name} ({', '.join(ports)});"]
    for kind, names in (("input", design.inputs), ("output", design.outputs)):
        for name, width in _buses(names).items():
            span = f"[{width - 1}:0] " if width else ""
            lines.append(f"  {kind} {span}{name};")
    lines += [f"  wire {wire};" for wire in wires]

    group = None
    for instance in design.instances:
        if instance.group != group:
            group = instance.group
            lines += ["", f"  // {group}"]
        pins = ", ".join(f".{pin}({net})" for pin, net in instance.pins.items())
        lines.append(f"  {instance.cell} {instance.name} ({pins});")
    lines += ["endmodule", ""]
    return "\n".join(lines)
