from dataclasses import dataclass

import numpy as np

from zirc import kit
from zirc.devices.alpha import LENGTH
from zirc.spice import deck
from zirc.spice.measure import MeasureError
from zirc.spice.pool import Job, run_jobs

STEP = 0.02                 # VGS and VDS step (V)
BIAS = (0.0, 0.3, 0.6)      # source-bulk reverse bias (V)


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: int
    fit_widths: tuple
    heldout_width: float
    gate: str               # source pairs of the bench, plus node first
    drain: str
    bulk: str

    @property
    def widths(self):
        return self.fit_widths + (self.heldout_width,)


# The pMOS sources are turned round to sweep positive magnitudes on both benches.
DEVICES = {
    "nmos": Device("nmos", "sg13_lv_nmos", 1, (0.55e-6, 0.74e-6, 1.0e-6, 2.0e-6), 1.5e-6, "g s", "d s", "s b"),
    "pmos": Device("pmos", "sg13_lv_pmos", -1, (0.84e-6, 1.0e-6, 1.12e-6, 2.0e-6), 1.5e-6, "s g", "s d", "b s"),
}


@dataclass
class Sweep:
    device: Device
    corner: kit.Corner
    axis: np.ndarray        # VGS and VDS values (V)
    current: np.ndarray     # drain current by width, VSB, VGS, VDS (A)
    cpu_s: float

    @property
    def widths(self):
        return self.device.widths

    def on_current(self):
        """Current at VGS = VDS = VDD and VSB = 0, per width."""
        return self.current[:, BIAS.index(0.0), -1, -1]


def as_corner(corner):
    return kit.corner(corner) if isinstance(corner, str) else corner


def axis(vdd):
    return np.arange(round(vdd / STEP) + 1) * STEP


def job(device, corner):
    text = deck.render("device_dc.sp", device=device.model, length=f"{LENGTH * 1e9:g}n",
                       header=deck.corner_header(corner), gate=device.gate, drain=device.drain, bulk=device.bulk)
    count = len(axis(corner.vdd))

    # source names must be lower case in the dc command
    analysis = f"dc vd 0 {corner.vdd:g} {STEP:g} vg 0 {corner.vdd:g} {STEP:g}"
    points = [{"params": {"wf": width, "vsb": bias},
               "analysis": analysis,
               "measure": "zirc.devices.sweep:drain_current",
               "args": {"count": count, "step": STEP}}
              for width in device.widths for bias in BIAS]
    return Job(f"{device.model} {corner.name}", text, points)


def drain_current(ng, count, step):
    current = -ng.vector("i(vd)")
    drain = ng.vector("v-sweep")
    if current.size != count * count:
        raise MeasureError(f"dc sweep gave {current.size} points, expected {count} by {count}")
    if np.max(np.abs(drain - np.tile(np.arange(count) * step, count))) > 1e-6:
        raise MeasureError("dc sweep grid differs from the expected VDS steps")
    return {"id": current.tolist()}


def run(corners, devices=tuple(DEVICES), workers=None, use_cache=True):
    """Sweeps keyed by (device name, corner name), one pool job per pair."""
    corners = [as_corner(c) for c in corners]
    pairs = [(DEVICES[name], corner) for corner in corners for name in devices]
    results = run_jobs([job(device, corner) for device, corner in pairs], workers=workers, use_cache=use_cache)

    sweeps = {}
    for (device, corner), points in zip(pairs, results):
        values = axis(corner.vdd)
        shape = (len(device.widths), len(BIAS), len(values), len(values))
        current = np.array([point["id"] for point in points]).reshape(shape)
        cpu = sum(point["cpu_s"] for point in points)
        sweeps[device.name, corner.name] = Sweep(device, corner, values, current, cpu)
    return sweeps
