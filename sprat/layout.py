# ------------------------------------------------------------------------------
# layout.py: double-height frame and drawing helpers on klayout.db
# ------------------------------------------------------------------------------
from pathlib import Path

import klayout.db as db

from sprat import template

LAYERS = {
    "activ":     (1, 0),
    "gatpoly":   (5, 0),
    "cont":      (6, 0),
    "metal1":    (8, 0),
    "metal1pin": (8, 2),
    "metal1txt": (8, 25),
    "psd":       (14, 0),
    "via1":      (19, 0),
    "metal2":    (10, 0),
    "nwell":     (31, 0),
    "boundary":  (189, 4),
}

DBU = 0.001
CONT = 0.16
CONT_POLY = 0.07
CONT_METAL1 = 0.05
ACTIV_AREA = 0.122
VIA1 = 0.19
VIA1_SIDE = 0.01           # V1.c
VIA1_END = 0.05            # V1.c1
VIA1_M2_SIDE = 0.005       # M2.c


def um(value):
    return int(round(value / DBU))


class CellLayout:
    """One cell: a top cell in a fresh layout, with device cells read in."""

    @staticmethod
    def size(sites, table=None):
        table = table or template.load()
        return round(sites * table["site_width"], 3), round(2 * table["row_height"], 3)

    def __init__(self, name, sites, device_gds, table=None, schematic=None):
        self.table = table or template.load()
        self.schematic = schematic
        self.strips = []
        self.name = name
        self.sites = sites
        self.width, self.height = self.size(sites, self.table)
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}
        self.device_gds = device_gds
        self.device_cells = {}
        self.tap_gaps = []

    # --------------------------------------------------------------------------
    # Primitives
    # --------------------------------------------------------------------------

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.top.shapes(self.layer[layer]).insert(db.Box(um(x0), um(y0), um(x1), um(y1)))

    def wire(self, layer, width, *points):
        """Manhattan path through points, its ends carried half a width past the last points."""
        half = um(width) // 2
        path = db.Path([db.Point(um(x), um(y)) for x, y in points], 2 * half, half, half)
        self.top.shapes(self.layer[layer]).insert(path.polygon())

    def text(self, net, x, y):
        self.top.shapes(self.layer["metal1txt"]).insert(db.Text(net, db.Trans(um(x), um(y))))

    def pin(self, net, x0, y0, x1, y1):
        """Metal1 pin shape with its label; the wiring under it is drawn separately."""
        self.box("metal1", x0, y0, x1, y1)
        self.box("metal1pin", x0, y0, x1, y1)
        self.text(net, (x0 + x1) / 2, (y0 + y1) / 2)

    def poly_contact(self, x, y, metal=(CONT_METAL1, CONT_METAL1)):
        """Cont on a GatPoly pad at (x, y), with its Metal1 pad grown by metal (x, y)."""
        half = CONT / 2
        pad = half + CONT_POLY
        self.box("gatpoly", x - pad, y - pad, x + pad, y + pad)
        self.box("cont", x - half, y - half, x + half, y + half)
        self.box("metal1", x - half - metal[0], y - half - metal[1], x + half + metal[0], y + half + metal[1])

    def via1(self, x, y, across=False):
        """Via1 with Metal1 and Metal2 pads, their end caps along y (along x when across)."""
        half = VIA1 / 2
        long, short = half + VIA1_END, half + VIA1_SIDE
        m1 = (short, long) if not across else (long, short)
        m2 = (half + VIA1_M2_SIDE, long) if not across else (long, half + VIA1_M2_SIDE)
        self.box("via1", x - half, y - half, x + half, y + half)
        self.box("metal1", x - m1[0], y - m1[1], x + m1[0], y + m1[1])
        self.box("metal2", x - m2[0], y - m2[1], x + m2[0], y + m2[1])

    def poly(self, x0, y0, x1, y1):
        self.box("gatpoly", x0, y0, x1, y1)

    def metal(self, x0, y0, x1, y1):
        self.box("metal1", x0, y0, x1, y1)

    # --------------------------------------------------------------------------
    # Devices
    # --------------------------------------------------------------------------

    def _device_cell(self, device):
        if device not in self.device_cells:
            source = db.Layout()
            source.read(str(self.device_gds[device]))
            cell = self.layout.create_cell(device.name)
            cell.copy_tree(source.cell(device.name))
            self.device_cells[device] = cell
        return self.device_cells[device]

    def place(self, device, x, y):
        """Device centred at (x, y), gate vertical."""
        cell = self._device_cell(device)
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))

    # --------------------------------------------------------------------------
    # Frame
    # --------------------------------------------------------------------------

    def tap_gap(self, x, half=0.14):
        """Opening in the n-tap under the middle rail, for a poly column at x."""
        self.tap_gaps.append((x - half, x + half))

    def frame(self):
        t = self.table
        w, h = self.width, self.height
        half = t["rail_width"] / 2

        # rails
        for y, net in ((t["vss_rail_y"], "VSS"), (t["vdd_rail_y"], "VDD"), (h - t["vss_rail_y"], "VSS")):
            self.pin(net, 0, y - half, w, y + half)

        # p-taps under both VSS rails
        for mirror in (False, True):
            y0, y1 = t["ptap_activ_bottom"], t["ptap_activ_top"]
            p0, p1 = t["ptap_psd_bottom"], t["ptap_psd_top"]
            if mirror:
                y0, y1, p0, p1 = h - y1, h - y0, h - p1, h - p0
            self.box("activ", 0, y0, w, y1)
            self.box("psd", -t["psd_overhang"], p0, w + t["psd_overhang"], p1)

        # n-tap under VDD, opened where poly crosses; a piece left smaller
        # than the Activ area rule is dropped
        smallest = ACTIV_AREA / (t["ntap_activ_top"] - t["ntap_activ_bottom"])
        x = 0.0
        for gap0, gap1 in sorted(self.tap_gaps) + [(w, w)]:
            if gap0 - x >= smallest:
                self.box("activ", x, t["ntap_activ_bottom"], gap0, t["ntap_activ_top"])
            x = max(x, gap1)

        # tap contacts on the site grid, clear of the openings
        site = t["site_width"]
        for index in range(self.sites):
            x = (index + 0.5) * site
            rails = [t["vss_rail_y"], h - t["vss_rail_y"]]
            if self._on_tap(x - 0.15, x + 0.15):
                rails.append(t["vdd_rail_y"])
            for y in rails:
                self.box("cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)

        # shared NWell and the PMOS implant of both rows
        self.box("nwell", -t["nwell_overhang"], t["nwell_bottom"], w + t["nwell_overhang"],
                 h - t["nwell_bottom"])
        self.box("psd", -t["psd_overhang"], t["pmos_psd_bottom"], w + t["psd_overhang"], t["pmos_psd_top"])
        self.box("psd", -t["psd_overhang"], h - t["pmos_psd_top"], w + t["psd_overhang"],
                 h - t["pmos_psd_bottom"])
        self.box("boundary", 0, 0, w, h)

    def _on_tap(self, x0, x1):
        return any(s.bbox().left <= um(x0) and um(x1) <= s.bbox().right
                   for s in self.top.shapes(self.layer["activ"]).each()
                   if s.bbox().bottom == um(self.table["ntap_activ_bottom"]))

    # --------------------------------------------------------------------------
    # Output
    # --------------------------------------------------------------------------

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(path), options)
        return Path(path)
