"""SG13G2 row template"""

from dataclasses import dataclass

from .layout import Box

# Layout conventions measured on sg13g2_inv_1, in nm
ROW_HEIGHT = 3780
SITE_WIDTH = 480
RAIL_HALF = 220
TAP_HALF = 150
TAP_PITCH = 480
NWELL_BOTTOM = 1750
NWELL_OVERHANG = 240
NWELL_TOP = 4170
PSD_OVERHANG = 70
PSD_TAP_HALF = 180
PSD_P_BOTTOM = 1760
PSD_P_TOP = 3600

# Supply nets of the rails
SUPPLY_NETS = ("VDD", "VSS")

# Router grid step across the row; it divides the row height
ROUTE_STEP_Y = 60


@dataclass
class Row:
    """Vertical plan of one row, from the rules and the template"""

    rules: object

    def __post_init__(self):
        r = self.rules
        self.grid = r.dbu(r["grid"])
        self.cont = r.dbu(r["Cnt_a"])
        self.cont_space = r.dbu_up(r["Cnt_b"])
        self.active_cont = r.dbu_up(r["Cnt_c"])
        self.poly_cont = r.dbu_up(r["Cnt_d"])
        self.cont_poly_active = r.dbu_up(r["Cnt_e"])
        self.cont_gate = r.dbu_up(r["Cnt_f"])
        self.gate_length = r.dbu_up(r["Gat_a"])
        self.poly_space = r.dbu_up(r["Gat_b"])
        self.endcap = r.dbu_up(r["Gat_c"])
        self.poly_active = r.dbu_up(r["Gat_d"])
        self.metal_width = r.dbu_up(r["M1_a"])
        self.metal_space = r.dbu_up(r["M1_b"])
        self.wide_space = r.dbu_up(r["M1_e"])
        self.wide_width = r.dbu(r["M1_e_w"])
        self.wide_run = r.dbu(r["M1_e_cr"])
        self.metal_endcap = r.dbu_up(r["M1_c1"])
        self.metal_area = r.dbu_up(r["M1_d"]) * 1000
        self.poly_area = r.dbu_up(r["Gat_e"]) * 1000
        self.active_space = r.dbu_up(r["Act_b"])
        self.source_extension = r.dbu_up(r["Act_c"])

        # Metal2 and Via1
        self.metal2_width = r.dbu_up(r["Mn_a"])
        self.metal2_space = r.dbu_up(r["Mn_b"])
        self.metal2_wide_space = r.dbu_up(r["Mn_e"])
        self.metal2_wide_width = r.dbu(r["Mn_e_w"])
        self.metal2_edge = self.up(self.metal2_space / 2)
        self.metal2_area = r.dbu_up(r["Mn_d"]) * 1000
        self.via1 = r.dbu(r["V1_a"])
        self.via1_space = r.dbu_up(r["V1_b"])

        # Via1 pads, long along y; the Metal1 pad meets M1.d on its own, because it often joins
        # only a gate contact. The tables name the Metal2 endcap over a via only as Vn_c1, which
        # equals M2.c1.
        width = self.via1 + 2 * r.dbu_up(r["V1_c"])
        height = max(self.via1 + 2 * r.dbu_up(r["V1_c1"]), self.up(self.metal_area / width))
        self.via1_metal1 = (width, height)
        width = max(self.metal2_width, self.via1 + 2 * r.dbu_up(r["Mn_c"]))
        self.via1_metal2 = (width, self.via1 + 2 * r.dbu_up(r["Vn_c1"]))

        # Keep Metal2 clear of the Metal2 pad that pdngen drops on a rail under a power strap,
        # a Via1 centred on the rail with its Metal2 endcap, by M2.b
        self.metal2_rail_margin = self.up(self.via1 / 2) + r.dbu_up(r["Vn_c1"]) + self.metal2_space

        # A Via1 placed on a Metal1 pin keeps Mn_b from every other Metal2
        self.pin_clearance = self.metal2_space + self.up(max(0, self.metal2_width - self.metal_width) / 2)

        # OpenROAD's pin access accepts a Via1 on a Metal1 pin only where a Metal2 stub of three
        # widths, with its half-width end, leaves the via clear of other Metal2 in some direction.
        # The escape is as wide as the longer side of a Via1's Metal2 pad in either orientation.
        self.pin_escape_width = max(self.via1_metal2)
        self.pin_escape_length = 3 * self.metal2_width + self.metal2_width // 2

        # Contacted gate pitch: a gate, a contact and the two gaps between them
        self.pitch = r.dbu_up(r["Gat_a"] + 2 * r["Cnt_f"] + r["Cnt_a"])
        self.half_pitch = self.up(self.pitch / 2)
        self.pitch = 2 * self.half_pitch

        # First contact column far enough in for Act.b across abutted cells
        self.first_column = self.up(self.active_space / 2 + self.active_cont + self.cont / 2)
        self.first_column = max(self.first_column, self.half_pitch)

        # Widen the pmos pSD past the cell edge until it encloses a finger at the edge by pSD.c.
        # The 70 nm of sg13g2_inv_1 falls short there. The extra width lies inside the pSD that
        # every kit cell and every icduo cell draws along its own edge, so abutment merges it.
        edge_diffusion = self.first_column - self.cont // 2 - self.active_cont
        self.psd_overhang = max(PSD_OVERHANG, self.up(r.dbu_up(r["pSD_c"]) - edge_diffusion))

        # Router grid
        self.step_x = self.half_pitch // 3
        self.step_y = ROUTE_STEP_Y

        # nmos contacts stay above a Metal1 track on the router grid beside the wide VSS rail
        track = RAIL_HALF + self.wide_space + self.metal_width // 2
        track = -(-track // self.step_y) * self.step_y
        self.n_contact_floor = track + self.metal_width // 2 + self.metal_space

        # A pin pad in that track may fill it from the rail's spacing to the contacts' spacing
        self.track_height = self.n_contact_floor - 2 * self.metal_space - RAIL_HALF
        self.n_bottom = self.n_contact_floor - self.active_cont
        self.n_top_limit = NWELL_BOTTOM - r.dbu_up(r["NW_d"])
        self.n_bottom_limit = TAP_HALF + self.active_space

        # pmos diffusion: hangs from the top of the pSD that encloses its gates
        self.p_top = PSD_P_TOP - r.dbu_up(r["pSD_i"])
        self.p_bottom_limit = max(NWELL_BOTTOM + r.dbu_up(r["NW_c"]),
                                  PSD_P_BOTTOM + r.dbu_up(r["pSD_i"]))

        self.max_width = {"nmos": self.n_top_limit - self.n_bottom_limit,
                          "pmos": self.p_top - self.p_bottom_limit}

    def up(self, nm):
        grid = self.grid
        return int(-(-round(nm) // grid) * grid)

    def active_span(self, kind, width):
        if kind == "nmos":
            bottom = min(self.n_bottom, self.n_top_limit - width)
            return bottom, bottom + width
        return self.p_top - width, self.p_top


def draw(cell, row):
    """Rails, taps, wells, implant and boundary of a cell of the row"""
    width = cell.width
    height = ROW_HEIGHT

    # Supply rails
    cell.add("Metal1", Box(0, -RAIL_HALF, width, RAIL_HALF), "VSS")
    cell.add("Metal1", Box(0, height - RAIL_HALF, width, height + RAIL_HALF), "VDD")

    # Substrate and well taps with contacts on the site pitch
    cell.add("Activ", Box(0, -TAP_HALF, width, TAP_HALF), "VSS")
    cell.add("Activ", Box(0, height - TAP_HALF, width, height + TAP_HALF), "VDD")
    half = row.cont // 2
    x = TAP_PITCH // 2
    while x + half <= width:
        cell.add("Cont", Box(x - half, -half, x + half, half), "VSS")
        cell.add("Cont", Box(x - half, height - half, x + half, height + half), "VDD")
        x += TAP_PITCH

    # Implant over the substrate tap and the pmos region
    cell.add("pSD", Box(-PSD_OVERHANG, -PSD_TAP_HALF, width + PSD_OVERHANG, PSD_TAP_HALF))
    cell.add("pSD", Box(-row.psd_overhang, PSD_P_BOTTOM, width + row.psd_overhang, PSD_P_TOP))

    # NWell and boundary
    cell.add("NWell", Box(-NWELL_OVERHANG, NWELL_BOTTOM, width + NWELL_OVERHANG, NWELL_TOP), "VDD")
    cell.add("prBoundary", Box(0, 0, width, height))
