"""Sized devices"""

from dataclasses import dataclass

GRID_UM = 0.005
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def on_grid(value_um, step_um=GRID_UM):
    """Snap a length in um to the manufacturing grid."""
    return round(round(value_um / step_um) * step_um, 6)


@dataclass(frozen=True)
class Mos:
    """An LV MOS transistor as the SG13_dev PCell draws it. w is the total width in um."""

    model: str
    w: float
    l: float
    fingers: int = 1

    def __post_init__(self):
        if self.model not in MODELS:
            raise ValueError(f"unknown MOS model {self.model!r}, expected one of {MODELS}")
        if self.fingers < 1:
            raise ValueError(f"finger count must be at least 1, got {self.fingers}")
        finger = self.w / self.fingers
        if finger < 0.15 - 1e-9:
            raise ValueError(f"finger width {finger:.3f} um is under the kit minimum of 0.15 um")
        if self.l < 0.13 - 1e-9:
            raise ValueError(f"gate length {self.l:.3f} um is under the kit minimum of 0.13 um")
        if abs(finger / 0.01 - round(finger / 0.01)) > 1e-6:
            raise ValueError(f"finger width {finger:.4f} um is not a multiple of 10 nm")
        if abs(self.l / GRID_UM - round(self.l / GRID_UM)) > 1e-6:
            raise ValueError(f"gate length {self.l:.4f} um is off the 5 nm grid")

    @property
    def finger_width(self):
        return round(self.w / self.fingers, 6)

    @property
    def gate_area(self):
        return self.w * self.l


@dataclass(frozen=True)
class Mim:
    """A cap_cmim capacitor, w and l of the MIM layer in um."""

    w: float
    l: float

    def __post_init__(self):
        if min(self.w, self.l) < 1.14 - 1e-9:
            raise ValueError(f"MIM side {min(self.w, self.l):.3f} um is under the kit minimum of 1.14 um")
        for side in (self.w, self.l):
            if abs(side / GRID_UM - round(side / GRID_UM)) > 1e-6:
                raise ValueError(f"MIM side {side:.4f} um is off the 5 nm grid")

    @property
    def area(self):
        return self.w * self.l


# Emitter that the npn13G2 PCell draws, in um; the kit fixes both sides
NPN_EMITTER = (0.9, 0.07)


@dataclass(frozen=True)
class Npn:
    """An npn13G2 HBT with one emitter (Nx = 1), emitter length and width in um."""

    emitter_length: float = NPN_EMITTER[0]
    emitter_width: float = NPN_EMITTER[1]

    def __post_init__(self):
        length, width = NPN_EMITTER
        if abs(self.emitter_length - length) > 1e-9 or abs(self.emitter_width - width) > 1e-9:
            raise ValueError(f"the npn13G2 PCell draws only a {length} um x {width} um emitter, got "
                             f"{self.emitter_length} um x {self.emitter_width} um; leave both sizes at their defaults")

    @property
    def model(self):
        return "npn13G2"
