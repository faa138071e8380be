# ------------------------------------------------------------------------------
# widths.py  Drive-2 cell widths against their drive-1 cells
# ------------------------------------------------------------------------------

import math

# ebpass architecture, section 3: sites a drive-2 cell may add to its drive-1 cell
EXTRA_SITES = 4
# finding R17: the network's gate contacts of the sum stand in the pMOS band
EXTRA_SITES_OF = {"dcvspg_fa_sum_x2": 6}
SUFFIX = "_x2"


class WidthError(Exception):
    pass


def sites(width, site):
    count = width / site
    if not math.isclose(count, round(count), abs_tol=1e-6) or round(count) <= 0:
        raise WidthError(f"width {width} um is not a whole number of {site} um sites")
    return round(count)


def limit(cell):
    return EXTRA_SITES_OF.get(cell, EXTRA_SITES)


def extra_sites(widths, cell, site):
    """Sites that a drive-2 cell adds to its drive-1 cell."""
    if not cell.endswith(SUFFIX):
        raise WidthError(f"{cell} is not a drive-2 cell")
    base = cell.removesuffix(SUFFIX)
    for name in (cell, base):
        if name not in widths:
            raise WidthError(f"no width of {name}")
    return sites(widths[cell], site) - sites(widths[base], site)


def failures(widths, cells, site):
    """Each drive-2 cell wider than its limit, or without a width to judge."""
    found = []
    for cell in cells:
        try:
            extra = extra_sites(widths, cell, site)
        except WidthError as error:
            found.append(f"{cell}: {error}")
            continue
        if extra > limit(cell):
            found.append(f"{cell}: {extra} sites wider than {cell.removesuffix(SUFFIX)}, "
                         f"against at most {limit(cell)}")
    return found
