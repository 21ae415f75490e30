from dataclasses import asdict, dataclass, fields

import numpy as np

LENGTH = 130e-9
PHI = 0.8           # surface potential for the body effect (V), held fixed
VD0_FLOOR = 1e-6    # keeps VDS / VD0 finite at threshold (V)


@dataclass(frozen=True)
class AlphaParams:
    """Alpha-power law of Sakurai and Newton for one device type at one corner.

    Every voltage passed in and every current returned is a magnitude, so a pMOS
    takes VSG, VSD and VBS and returns the current from source to drain. Widths and
    lengths are in metres, `b` in A / V^alpha and `k` in V^(1 - m).
    """

    vt0: float
    alpha: float
    b: float
    k: float
    m: float
    lam: float
    gamma: float
    dw: float
    phi: float = PHI
    polarity: int = 1   # +1 nMOS, -1 pMOS
    smooth: float = 0.0  # width of the threshold knee (V); 0 gives the plain law
    eta: float = 0.0     # threshold drop per volt of VDS (drain-induced barrier lowering)

    def threshold(self, vsb=0.0, vds=0.0):
        vsb = np.asarray(vsb, dtype=float)
        return self.vt0 + self.gamma * (np.sqrt(np.maximum(self.phi + vsb, 0.0)) - np.sqrt(self.phi)) \
            - self.eta * np.asarray(vds, dtype=float)

    def width(self, w_finger, ng=1):
        return ng * (np.asarray(w_finger, dtype=float) - self.dw)

    def overdrive(self, vgs, vsb=0.0, vds=0.0):
        excess = np.asarray(vgs, dtype=float) - self.threshold(vsb, vds)
        if self.smooth <= 0:
            return np.maximum(excess, 0.0)
        # softplus knee, so the current and its slope are continuous through threshold
        return self.smooth * np.logaddexp(0.0, excess / self.smooth)

    def vd0(self, vgs, vsb=0.0, vds=0.0):
        return np.maximum(self.k * self.overdrive(vgs, vsb, vds) ** self.m, VD0_FLOOR)

    def saturation_current(self, vgs, vds, vsb=0.0, w_finger=1e-6, ng=1, l=LENGTH):
        drive = self.overdrive(vgs, vsb, vds) ** self.alpha
        return self.b * (self.width(w_finger, ng) / l) * drive * (1.0 + self.lam * np.asarray(vds, dtype=float))

    def current(self, vgs, vds, vsb=0.0, w_finger=1e-6, ng=1, l=LENGTH):
        """Drain current; a negative VDS exchanges drain and source."""
        vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (vgs, vds, vsb)))
        reverse = vds < 0
        gate = np.where(reverse, vgs - vds, vgs)
        body = np.where(reverse, vsb + vds, vsb)
        span = np.abs(vds)

        id0 = self.saturation_current(gate, span, body, w_finger, ng, l)
        ratio = np.minimum(span / self.vd0(gate, body, span), 1.0)
        current = id0 * (2.0 - ratio) * ratio
        return np.where(reverse, -current, current)

    def as_dict(self):
        return asdict(self)

    @classmethod
    def from_dict(cls, data):
        names = {f.name for f in fields(cls)}
        missing = names - set(data) - {"phi", "polarity", "smooth", "eta"}
        if missing:
            raise KeyError(f"alpha-power parameters lack {', '.join(sorted(missing))}")
        values = {name: float(data[name]) for name in names if name in data}
        if "polarity" in values:
            values["polarity"] = int(values["polarity"])
        return cls(**values)
