from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    res: str
    cap: str
    vdd: float
    temp: float

    def libs(self, models):
        """.lib lines of the kit's corner libraries for this corner, models being the kit's ngspice models folder."""
        return [
            f".lib {models}/cornerMOSlv.lib {self.mos}",
            f".lib {models}/cornerRES.lib {self.res}",
            f".lib {models}/cornerCAP.lib {self.cap}",
        ]


# the specification's three corners, then the four crossings of its ranges; wcs is the
# high-resistor and high-capacitor corner of the kit's passives, bcs the low one
CORNERS = (
    Corner("tt", "mos_tt", "res_typ", "cap_typ", 1.20, 27),
    Corner("slow", "mos_ss", "res_wcs", "cap_wcs", 1.14, 85),
    Corner("fast", "mos_ff", "res_bcs", "cap_bcs", 1.26, -40),
    Corner("slow_cold", "mos_ss", "res_wcs", "cap_wcs", 1.14, -40),
    Corner("fast_hot", "mos_ff", "res_bcs", "cap_bcs", 1.14, 85),
    Corner("ss_low_passives", "mos_ss", "res_bcs", "cap_bcs", 1.14, 85),
    Corner("ff_high_passives", "mos_ff", "res_wcs", "cap_wcs", 1.26, -40),
)

BY_NAME = {corner.name: corner for corner in CORNERS}
