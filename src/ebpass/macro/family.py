# ------------------------------------------------------------------------------
# family.py  Family rules of ebpass cells on a netlist
# ------------------------------------------------------------------------------

from ebpass.passnet import CELLS as NETWORKS
from ebpass.passnet.cells import CONTROL, PASS, DplCell

MAX_SERIES = 4
OUTPUTS    = ("Z", "Z_N")


class FamilyError(Exception):
    pass


def _network(cell):
    network = NETWORKS.get(cell.removesuffix("_x2"))
    if network is None:
        raise FamilyError(f"{cell} is not an ebpass cell")
    return network


def restoring(cell):
    """An inverter drives the output: drive-2 DCVSPG cells and DPL cells."""
    return cell.endswith("_x2") or isinstance(_network(cell), DplCell)


_stacks = {}


def stack(cell):
    """Worst series devices from a pass input to the cell's restored node."""
    base = cell.removesuffix("_x2")
    if base not in _stacks:
        _stacks[base] = _network(cell).gate.evaluate().worst_stack
    return _stacks[base]


def _alias(assigns):
    def resolve(net, seen=()):
        if net in assigns and net not in seen:
            return resolve(assigns[net], seen + (net,))
        return net
    return resolve


def check(netlist):
    """Failures of rules 1 to 3, one line each; raise FamilyError where the netlist cannot
    be judged."""
    resolve = _alias(getattr(netlist, "assigns", {}) or {})
    primary = {resolve(port) for port in netlist.inputs}
    drivers, readers = {}, {}

    # Drivers and readers of every net
    for instance in netlist.instances:
        network = _network(instance.cell)
        roles = network.pin_roles()
        expected = set(roles) | set(OUTPUTS)
        unread = set(instance.pins) - expected
        if unread:
            raise FamilyError(f"{instance.name}: {instance.cell} has no pin {sorted(unread)[0]}")
        for pin in sorted(expected):
            net = instance.pins.get(pin)
            if net is None:
                raise FamilyError(f"{instance.name}: pin {pin} is not connected")
            net = resolve(net)
            if pin in OUTPUTS:
                if net in drivers or net in primary:
                    raise FamilyError(f"{net} has more than one driver")
                drivers[net] = (instance, pin)
            else:
                readers.setdefault(net, []).append((instance, pin, roles[pin]))

    for net in readers:
        if net not in drivers and net not in primary:
            raise FamilyError(f"{net} is read but has no driver")

    failures = []

    # Rule 1: pass inputs and ports from a primary input or a restoring output
    def source(net):
        if net in primary:
            return None
        instance, pin = drivers[net]
        if restoring(instance.cell):
            return None
        return f"{instance.name} {pin}, a drive-1 {instance.cell} output"

    for net, pins in sorted(readers.items()):
        found = source(net)
        for instance, pin, role in pins:
            if role == PASS and found:
                failures.append(f"rule 1: {instance.name} {pin} (pass input) is driven by {found}")
    for port in netlist.outputs:
        net = resolve(port)
        if net not in drivers:
            failures.append(f"rule 1: output {port} has no cell driving it")
        elif source(net):
            failures.append(f"rule 1: output {port} is driven by {source(net)}")

    # Rule 2: a rippling signal enters on gates
    for net, (driver, _) in sorted(drivers.items()):
        chain = driver.cell.removesuffix("_x2")
        pins = readers.get(net, [])
        if not any(instance.cell.removesuffix("_x2") == chain for instance, _, _ in pins):
            continue
        for instance, pin, role in pins:
            if role != CONTROL:
                failures.append(f"rule 2: ripple {net} from {driver.name} enters "
                                f"{instance.name} {pin}, a pass input")

    # Rule 3: series devices from a pass source to a restored node
    reached = {}

    def feed(net, path):
        if net in primary or restoring(drivers[net][0].cell):
            return 0
        return reach(net, path)

    def reach(net, path=()):
        if net in path:
            raise FamilyError(f"loop through {net}")
        if net not in reached:
            instance, _ = drivers[net]
            incoming = [feed(resolve(instance.pins[pin]), path + (net,))
                        for pin, role in _network(instance.cell).pin_roles().items()
                        if role == PASS]
            reached[net] = stack(instance.cell) + max(incoming, default=0)
        return reached[net]

    for net, (instance, pin) in sorted(drivers.items()):
        if reach(net) > MAX_SERIES:
            failures.append(f"rule 3: {reach(net)} series devices reach {instance.name} {pin} "
                            f"(at most {MAX_SERIES})")
    return failures
