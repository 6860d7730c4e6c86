from dataclasses import dataclass

from .. import pdk

GRID = pdk.GRID_UM

# where the kit's fet generator puts things for nf 1, guard 0, topc 1, botc 0,
# relative to the device origin; tests/test_layout_geometry.py holds these to Magic
GENERATOR = {
    "n": {"diff_dy": -0.155, "gate_bottom": 0.005, "gate_top": 0.235, "gate_inset": 0.02,
          "poly_top": 0.285, "half_width": 0.415},
    "p": {"diff_dy": -0.18, "gate_bottom": 0.025, "gate_top": 0.255, "gate_inset": 0.02,
          "poly_top": 0.305, "half_width": 0.47},
    # the native is nnfet in mvndiff, and its thick-oxide marker reaches 0.185 um past the diffusion
    "nfet_03v3_nvt": {"diff_dy": -0.155, "gate_bottom": 0.005, "gate_top": 0.235, "gate_inset": 0.02,
                      "poly_top": 0.285, "half_width": 0.475},
}
STRIPE_OFFSET = 0.145
STRIPE_WIDTH = 0.23


def snap(value):
    return round(round(value / GRID) * GRID, 3)


@dataclass(frozen=True)
class UnitShape:
    """Terminal geometry of one generated unit, relative to its origin."""

    polarity: str
    w: float
    l: float
    device: str = ""

    @property
    def _g(self):
        return GENERATOR.get(self.device) or GENERATOR[self.polarity]

    @property
    def stripe_x(self):
        return snap((self.l + 2 * STRIPE_OFFSET) / 2)

    @property
    def diff_bottom(self):
        return snap(self._g["diff_dy"] - self.w / 2)

    @property
    def diff_top(self):
        return snap(self._g["diff_dy"] + self.w / 2)

    @property
    def gate_bar(self):
        g = self._g
        return (snap(-self.l / 2 + g["gate_inset"]), snap(self.w / 2 + g["gate_bottom"]),
                snap(self.l / 2 - g["gate_inset"]), snap(self.w / 2 + g["gate_top"]))

    @property
    def top(self):
        return snap(self.w / 2 + self._g["poly_top"])

    @property
    def half_width(self):
        return snap(self.l / 2 + self._g["half_width"])

    def terminals(self):
        """Source stripe, drain stripe and gate bar as (x0, y0, x1, y1)."""
        half = STRIPE_WIDTH / 2
        s = (snap(-self.stripe_x - half), self.diff_bottom, snap(-self.stripe_x + half), self.diff_top)
        d = (snap(self.stripe_x - half), self.diff_bottom, snap(self.stripe_x + half), self.diff_top)
        return {"s": s, "d": d, "g": self.gate_bar}


# the res_high_po_0p35 generator (vias 1, full_metal 1) draws a body 0.16 um shorter than l, and the
# offsets along the segment run out from the end of that body; tests/test_layout_geometry.py holds them to Magic
RESISTOR = {"w": 0.35, "length_delta": -0.16, "metal1": (0.025, 2.13), "metal1_half_width": 0.125,
            "implant_reach": 2.36, "implant_half_width": 0.635}


@dataclass(frozen=True)
class SegmentShape:
    """One resistor segment turned to lie along x, centred on its origin."""

    w: float
    l: float

    @property
    def body_half(self):
        return snap((self.l + RESISTOR["length_delta"]) / 2)

    @property
    def half_length(self):
        """Half the length of the segment with its ends and implant."""
        return snap(self.body_half + RESISTOR["implant_reach"])

    @property
    def half_width(self):
        return RESISTOR["implant_half_width"]

    def end(self, side):
        """The metal1 of one end (side -1 left, +1 right) as (x0, y0, x1, y1)."""
        inner, outer = (snap(self.body_half + offset) for offset in RESISTOR["metal1"])
        half = RESISTOR["metal1_half_width"]
        return (-outer, -half, -inner, half) if side < 0 else (inner, -half, outer, half)

    def end_x(self, side):
        x0, _, x1, _ = self.end(side)
        return snap((x0 + x1) / 2)
