from dataclasses import dataclass

import numpy as np

from zirc.devices.alpha import AlphaParams
from zirc.model import kernel

RAMP_STEPS = 300
TAIL_STEPS = 900
NEWTON = 4
EXTEND = 5


@dataclass(frozen=True)
class Device:
    """Alpha-power device of the equivalent inverter."""
    params: AlphaParams
    w_finger: float
    ng: float = 1.0
    length: float = 130e-9
    vsb: float = 0.0

    def current(self, vgs, vds, scale=1.0):
        """Drain current magnitude, odd in vds, zero below threshold."""
        return scale * self.params.current(vgs, vds, self.vsb, self.w_finger, self.ng, self.length)

    def as_dict(self):
        return {"params": self.params.as_dict(), "w_finger": self.w_finger, "ng": self.ng,
                "length": self.length, "vsb": self.vsb}

    @classmethod
    def from_dict(cls, data):
        return cls(AlphaParams.from_dict(data["params"]), data["w_finger"], data["ng"], data["length"], data["vsb"])


@dataclass
class Stage:
    """One edge of one stage: switching and opposing devices, charges and calibration."""
    switching: Device
    opposing: Device
    vdd: float
    c_m: float            # gate-drain coupling, measured
    drive: float = 1.0    # calibrated factor on the switching device's B
    c_p: float = 0.0      # calibrated output parasitic
    sc: float = 1.0       # calibrated short-circuit weight on the opposing device
    curve_x: np.ndarray = None   # measured transfer curve, output in stage coordinates
    curve_g: np.ndarray = None   # and the gate drive that holds it there
    c_int: float = 0.0    # internal nodes charged through the output, measured
    q_int: float = 0.0    # internal charge the switching device removes before the output moves, measured

    def as_dict(self):
        return {"switching": self.switching.as_dict(), "opposing": self.opposing.as_dict(), "vdd": self.vdd,
                "c_m": self.c_m, "drive": self.drive, "c_p": self.c_p, "sc": self.sc,
                "curve_x": np.asarray(self.curve_x).tolist(), "curve_g": np.asarray(self.curve_g).tolist(),
                "c_int": self.c_int, "q_int": self.q_int}

    @classmethod
    def from_dict(cls, data):
        return cls(Device.from_dict(data["switching"]), Device.from_dict(data["opposing"]), data["vdd"],
                   data["c_m"], data["drive"], data["c_p"], data["sc"],
                   np.asarray(data["curve_x"]), np.asarray(data["curve_g"]), data["c_int"], data["q_int"])


def static_drive(stage, x, drive=None, sc=None):
    """Gate drive at which both devices carry equal current with the output at x."""
    drive = stage.drive if drive is None else drive
    sc = stage.sc if sc is None else sc
    x = np.asarray(x, float)
    low, high = np.zeros_like(x), np.full_like(x, stage.vdd)
    for _ in range(50):
        mid = 0.5 * (low + high)
        net = stage.switching.current(mid, x, drive) - stage.opposing.current(stage.vdd - mid, stage.vdd - x, sc)
        low, high = np.where(net < 0, mid, low), np.where(net < 0, high, mid)
    return 0.5 * (low + high)


def model_threshold(stage, drive=None, sc=None):
    return float(static_drive(stage, stage.vdd / 2, drive, sc))


def input_offsets(stage, drive=None, sc=None):
    """Offset of the gate drive, per output level, that puts the model on the measured transfer curve.

    At mid rail this is the threshold offset; over the rest of the curve it
    anchors the slope, which the alpha-power saturation region alone makes too steep.
    """
    if stage.curve_x is None:
        return np.array([0.0, stage.vdd]), np.zeros(2)
    x = np.asarray(stage.curve_x)
    return x, static_drive(stage, x, drive, sc) - np.asarray(stage.curve_g)


def evaluate(stage, tau, load, drive=None, sc=None, c_p=None, lower=0.2, upper=0.8):
    """Delay (input 50% to output 50%), output 20-80% time and full output ramp duration.

    tau is the full input ramp duration; tau and load broadcast over points,
    the calibrated values are scalars.
    """
    tau, load = np.broadcast_arrays(np.atleast_1d(np.asarray(tau, float)), np.atleast_1d(np.asarray(load, float)))
    shape = tau.shape
    tau, load = tau.ravel(), load.ravel()
    drive = float(stage.drive if drive is None else drive)
    sc = float(stage.sc if sc is None else sc)
    c_p = float(stage.c_p if c_p is None else c_p)
    offsets = input_offsets(stage, drive, sc)

    vdd = stage.vdd
    i_on = stage.switching.current(vdd + offsets[1].max(), vdd / 2, drive)
    c_total = load + c_p + stage.c_m + stage.c_int
    t_end = tau + 3.0 * (c_total * vdd + stage.q_int) / i_on + 0.25 * tau
    switching, opposing = kernel.device_vector(stage.switching, drive), kernel.device_vector(stage.opposing, sc)
    low, high = (float(np.min(stage.curve_g)), float(np.max(stage.curve_g))) if stage.curve_g is not None \
        else (1e-9, vdd - 1e-9)
    levels = np.array([0.5, upper, lower]) * vdd
    delay = np.full(tau.size, np.nan)
    slew = np.full(tau.size, np.nan)
    curve = np.asarray(offsets[0], float), np.asarray(offsets[1], float)
    unsettled = np.arange(tau.size)
    for _ in range(EXTEND):
        crossings = kernel.integrate(switching, opposing, vdd, stage.c_m, c_total[unsettled], stage.q_int,
                                     tau[unsettled],
                                     t_end[unsettled], *curve, low, high, levels, RAMP_STEPS, TAIL_STEPS, NEWTON)
        t50, t_up, t_low = crossings[:, 0], crossings[:, 1], crossings[:, 2]
        done = np.isfinite(t50) & np.isfinite(t_up) & np.isfinite(t_low)
        delay[unsettled[done]] = t50[done] - tau[unsettled[done]] / 2
        slew[unsettled[done]] = t_low[done] - t_up[done]
        unsettled = unsettled[~done]
        if unsettled.size == 0:
            break
        t_end[unsettled] *= 2
    if unsettled.size:
        raise RuntimeError(f"model output did not settle at {unsettled.size} points")
    full = slew / (upper - lower)
    return delay.reshape(shape), slew.reshape(shape), full.reshape(shape)
