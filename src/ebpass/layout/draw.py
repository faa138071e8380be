# ------------------------------------------------------------------------------
# draw.py  Contacts, vias, gates and the row frame
# ------------------------------------------------------------------------------


class Painter:
    """Draws on one CellLayout with sizes taken from the rule table."""

    def __init__(self, cell, template):
        self.cell = cell
        self.template = template
        self.rules = template.rules

    @property
    def contact_half(self):
        return self.rules["Cnt.a"] / 2

    @property
    def via_half(self):
        return self.rules["V1.a"] / 2

    @property
    def gate_half(self):
        return self.rules["Gat.a"] / 2

    @property
    def wire_half(self):
        return self.rules["M1.a"] / 2

    # ------------------------------------------------------------------------------
    # Row frame
    # ------------------------------------------------------------------------------

    def frame(self):
        cell, template = self.cell, self.template
        width, height = cell.width, template.height
        rail = template.rail_width / 2
        tie = template.tie_activ_half
        implant = template.psd_overhang

        cell.add("Metal1", 0, -rail, width, rail, "VSS")
        cell.add("Metal1", 0, height - rail, width, height + rail, "VDD")
        cell.add("Activ", 0, -tie, width, tie)
        cell.add("pSD", -implant, -template.tie_psd_half, width + implant, template.tie_psd_half)
        cell.add("Activ", 0, height - tie, width, height + tie)
        cell.add("NWell", -template.nwell_overhang, template.nwell_bottom,
                 width + template.nwell_overhang, template.nwell_top)
        cell.add("pSD", -implant, template.psd_bottom, width + implant, template.psd_top)

        # one tie contact a site
        for site in range(template.sites(width)):
            x = (site + 0.5) * template.site_width
            self.contact(x, 0)
            self.contact(x, height)

        cell.label("VSS", width / 2, 0)
        cell.label("VDD", width / 2, height)

    # ------------------------------------------------------------------------------
    # Contacts and vias
    # ------------------------------------------------------------------------------

    def contact(self, x, y):
        half = self.contact_half
        self.cell.add("Cont", x - half, y - half, x + half, y + half)

    def diffusion_strap(self, x, bottom, top, contacts, net):
        """Metal1 strap over the diffusion contacts of one column."""
        half = self.wire_half
        for y in contacts:
            self.contact(x, y)
        self.cell.add("Metal1", x - half, bottom, x + half, top, net)

    def gate_contact(self, x, y, net, metal=True):
        """Contact on a GatPoly pad. The Metal1 ends horizontally so a wire can leave sideways."""
        rules = self.rules
        pad = self.contact_half + rules["Cnt.d"]
        self.cell.add("GatPoly", x - pad, y - pad, x + pad, y + pad)
        self.contact(x, y)
        if metal:
            end = self.contact_half + rules["M1.c1"]
            self.cell.add("Metal1", x - end, y - self.contact_half, x + end, y + self.contact_half, net)

    def via(self, x, y, net, metal1_along="x"):
        """Via1 with Metal2 endcaps along x and Metal1 endcaps along metal1_along."""
        rules = self.rules
        half = self.via_half
        self.cell.add("Via1", x - half, y - half, x + half, y + half)
        end1, side1 = half + rules["V1.c1"], half + rules["V1.c"]
        if metal1_along == "x":
            self.cell.add("Metal1", x - end1, y - side1, x + end1, y + side1, net)
        else:
            self.cell.add("Metal1", x - side1, y - end1, x + side1, y + end1, net)
        end2, side2 = half + rules["M2.c1"], half + rules["M2.c"]
        self.cell.add("Metal2", x - end2, y - side2, x + end2, y + side2, net)

    # ------------------------------------------------------------------------------
    # Wires and gates
    # ------------------------------------------------------------------------------

    def metal1(self, x0, y0, x1, y1, net):
        self.cell.add("Metal1", min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), net)

    def metal2_run(self, x0, x1, y, net):
        """Horizontal Metal2 between two vias at x0 and x1."""
        rules = self.rules
        end, side = self.via_half + rules["M2.c1"], self.via_half + rules["M2.c"]
        self.cell.add("Metal2", min(x0, x1) - end, y - side, max(x0, x1) + end, y + side, net)

    def gate(self, x, bottom, top):
        half = self.gate_half
        self.cell.add("GatPoly", x - half, bottom, x + half, top)

    def poly(self, x0, y0, x1, y1):
        self.cell.add("GatPoly", min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def activ(self, x0, y0, x1, y1):
        self.cell.add("Activ", x0, y0, x1, y1)

