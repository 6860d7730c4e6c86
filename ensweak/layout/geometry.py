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

    @property
    def _g(self):
        return GENERATOR[self.polarity]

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
