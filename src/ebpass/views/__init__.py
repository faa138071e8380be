# ------------------------------------------------------------------------------
# __init__.py  LEF and Verilog views of the cells
# ------------------------------------------------------------------------------

from ebpass.views.lef import cell_lef, site_lef
from ebpass.views.verilog import dual_rail_model

__all__ = ["cell_lef", "dual_rail_model", "site_lef"]
