# ------------------------------------------------------------------------------
# library.py  Cells that the generator can draw
# ------------------------------------------------------------------------------

from ebpass.layout import pair
from ebpass.passnet import CELLS as NETWORKS
from ebpass.tech import template as row_template

DRIVES = (1,)
CELLS = ("dcvspg_xor2", "dcvspg_mux2")


def ports(name):
    variables = NETWORKS[name].variables
    pins = [pin for variable in variables for pin in (variable, variable + "_N")]
    return pins + ["Z", "Z_N", "VDD", "VSS"]


def draw(name, drive=1, template=None):
    if name not in CELLS:
        raise KeyError(name)
    if drive not in DRIVES:
        raise ValueError(drive)
    template = template or row_template.build()
    return pair.draw(name, NETWORKS[name].gate, template, ports(name))
