import functools
from dataclasses import dataclass, fields

import numpy as np

from zirc.devices.alpha import AlphaParams
from zirc.model import kernel

EXTEND = 5
TAIL = 2    # RC sections behind the output node, at most


@dataclass(frozen=True)
class Integration:
    """Step settings of the kernel: fixed steps, or moving steps where move is above 0."""
    ramp_steps: int     # steps over the ramp, or the fewest with moving steps
    tail_steps: int     # the same over the tail
    newton: int         # iterations of a fixed step, or the most of a moving one
    move: float = 0.0   # of VDD, largest move of a node in a moving step


# The fine integration is the fixed-step kernel that the model had first. zirc lib
# holds the coarse one to it at the CI-sample points of every arc-edge.
FINE = Integration(300, 900, 4)
COARSE = Integration(40, 40, 6, 0.01)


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


SWITCHING = 5   # devices of the switching side at the head of Stage.devices
SIDE = ("side", "side_opposing", "c_side", "side0")   # fields that a record from before the side net may lack
DEVICES = ("switching", "opposing", "below", "above", "foot", "top", "opposing_below", "opposing_above")


@dataclass
class Stage:
    """One edge of one stage: switching and opposing devices, charges and calibration.

    The switching side is the pin's own device, with the conducting devices
    between it and the rail (below) and between it and the output (above)
    collapsed into one device each, and the nodes between them. Where a
    switching stack is a series chain, below (above) is its device next to the
    pin's, and the rest collapses into foot (top), with the inner node between.
    """
    switching: Device
    opposing: Device
    vdd: float
    c_m: float            # gate-drain coupling, measured
    drive: float = 1.0    # calibrated factor on the switching side's B
    c_p: float = 0.0      # calibrated output parasitic
    sc: float = 1.0       # calibrated short-circuit weight on the opposing device
    curve_x: np.ndarray = None   # measured transfer curve, output in stage coordinates
    curve_g: np.ndarray = None   # and the gate drive that holds it there
    c_int: float = 0.0    # internal nodes charged through the output, measured
    below: Device = None
    above: Device = None
    c_s: float = 0.0      # node between the pin's device and the stack below, measured
    c_d: float = 0.0      # node between the pin's device and the stack above, measured
    s0: float = 0.0       # their voltages before the edge, from the switching rail
    d0: float = 0.0
    opposing_below: Device = None   # the same on the opposing side, from its own rail
    opposing_above: Device = None
    c_os: float = 0.0
    c_od: float = 0.0
    q_s: float = 0.0      # input injection into each node per volt of gate drive, measured
    q_d: float = 0.0
    q_os: float = 0.0
    q_od: float = 0.0
    os0: float = 0.0
    od0: float = 0.0
    foot: Device = None   # rest of the switching stacks beyond their inner nodes
    top: Device = None
    c_si: float = 0.0     # inner node below the source, and above the drain
    c_di: float = 0.0
    si0: float = 0.0
    di0: float = 0.0
    q_si: float = 0.0
    q_di: float = 0.0
    side: Device = None   # device that joins a side net to the output, its gate at a rail
    side_opposing: bool = False   # side device of the opposing side's kind
    c_side: float = 0.0   # side net, measured
    side0: float = 0.0    # its voltage before the edge, from the switching rail

    def as_dict(self):
        data = {name: getattr(self, name) for name in
                ("vdd", "c_m", "drive", "c_p", "sc", "c_int", "c_s", "c_d", "s0", "d0",
                 "c_os", "c_od", "os0", "od0", "q_s", "q_d", "q_os", "q_od", "c_si", "c_di", "si0", "di0",
                 "q_si", "q_di", "side_opposing", "c_side", "side0")}
        for name in (*DEVICES, "side"):
            device = getattr(self, name)
            data[name] = device.as_dict() if device else None
        data["curve_x"] = np.asarray(self.curve_x).tolist()
        data["curve_g"] = np.asarray(self.curve_g).tolist()
        return data

    @classmethod
    def from_dict(cls, data):
        missing = sorted({f.name for f in fields(cls)} - set(data) - set(SIDE))
        if missing:
            raise KeyError(f"stage record lacks {', '.join(missing)}; rerun `make lib`")
        values = dict(data)
        for name in DEVICES:
            values[name] = Device.from_dict(data[name]) if data[name] else None
        if data.get("side"):
            values["side"] = Device.from_dict(data["side"])
        values["curve_x"], values["curve_g"] = np.asarray(data["curve_x"]), np.asarray(data["curve_g"])
        return cls(**values)

    @property
    def stacked(self):
        return any((self.below, self.above, self.opposing_below, self.opposing_above))

    @property
    def devices(self):
        return (self.switching, self.below, self.above, self.foot, self.top, self.opposing, self.opposing_below,
                self.opposing_above)

    def vectors(self, drive, sc):
        return tuple(kernel.device_vector(device, drive if k < SWITCHING else sc)
                     for k, device in enumerate(self.devices))

    def charges(self):
        """Capacitances and then injections of the stack nodes, in the kernel's order."""
        return np.array([self.c_s, self.c_d, self.c_os, self.c_od, self.c_si, self.c_di,
                         self.q_s, self.q_d, self.q_os, self.q_od, self.q_si, self.q_di])

    def starts(self):
        return np.array([self.s0, self.d0, self.os0, self.od0, self.si0, self.di0])

    def side_vector(self):
        """Kernel vector of the side device, which no calibrated factor scales, or NO_DEVICE where there is none."""
        if self.side is None:
            return kernel.NO_DEVICE.copy()
        return kernel.device_vector(self.side, 1.0)


def static_drive(stage, x, drive=None, sc=None):
    """Gate drive at which the switching side and the opposing device carry equal current with the output at x."""
    drive = stage.drive if drive is None else drive
    sc = stage.sc if sc is None else sc
    x = np.atleast_1d(np.asarray(x, float))
    return kernel.static_gates(*stage.vectors(drive, sc), stage.vdd, x)


def input_offsets(stage, drive=None, sc=None):
    """Offset of the gate drive, per output level, that puts the model on the measured transfer curve.

    At mid rail this is the threshold offset; over the rest of the curve it
    anchors the slope, which the alpha-power saturation region alone makes too steep.
    """
    if stage.curve_x is None:
        return np.array([0.0, stage.vdd]), np.zeros(2)
    drive = float(stage.drive if drive is None else drive)
    sc = float(stage.sc if sc is None else sc)
    x, g = np.asarray(stage.curve_x, float), np.asarray(stage.curve_g, float)
    return _offsets(stage.devices, stage.vdd, drive, sc, x.tobytes(), g.tobytes())


@functools.lru_cache(maxsize=256)
def _offsets(devices, vdd, drive, sc, x, g):
    # keyed on the stage's content, so a stage changed in place never reads an old entry
    vectors = [kernel.device_vector(device, drive if k < SWITCHING else sc) for k, device in enumerate(devices)]
    x = np.frombuffer(x).copy()
    offsets = kernel.static_gates(*vectors, vdd, x) - np.frombuffer(g)
    x.flags.writeable = offsets.flags.writeable = False
    return x, offsets


def rc_tail(r_load, c_load):
    """An RC tail as the kernel takes it, or ValueError with the reason."""
    r_load, c_load = np.array(r_load, float).ravel(), np.array(c_load, float).ravel()
    if r_load.size != c_load.size or r_load.size > TAIL:
        raise ValueError(f"an RC tail takes up to {TAIL} resistances and as many capacitances, got "
                         f"{r_load.size} and {c_load.size}")
    if not (np.all(np.isfinite(r_load)) and np.all(r_load > 0)):
        raise ValueError(f"RC tail resistances {r_load.tolist()} must be positive and finite")
    if not (np.all(np.isfinite(c_load)) and np.all(c_load > 0)):
        raise ValueError(f"RC tail capacitances {c_load.tolist()} must be positive and finite")
    return r_load, c_load


@dataclass(frozen=True)
class SinkCharge:
    """Capacitance that depends on how far a node has moved through its swing, as sink inputs draw it.

    at holds rising fractions of the swing from 0 to 1, and extra the capacitance in F at each. Between
    them it is linear, and beyond them it is held.
    """
    at: tuple
    extra: tuple


def sink_arrays(sink, c_load):
    """The kernel's sink_at and sink_c for a SinkCharge on the last node of an RC tail, or ValueError."""
    if sink is None:
        return np.zeros(0), np.zeros(0)
    at, extra = np.array(sink.at, float).ravel(), np.array(sink.extra, float).ravel()
    if c_load.size == 0:
        raise ValueError("a sink charge needs an RC tail to sit on")
    if at.size < 2 or at.size != extra.size:
        raise ValueError(f"a sink charge takes two or more fractions and as many capacitances, got {at.size} and "
                         f"{extra.size}")
    if not (np.all(np.isfinite(at)) and at[0] >= 0 and at[-1] <= 1 and np.all(np.diff(at) > 0)):
        raise ValueError(f"sink charge fractions {at.tolist()} must rise from 0 to 1")
    if not (np.all(np.isfinite(extra)) and np.all(extra >= 0)):
        raise ValueError(f"sink charge capacitances {extra.tolist()} must be finite and not negative")
    return at, extra


def evaluate(stage, tau, load, drive=None, sc=None, c_p=None, lower=0.2, upper=0.8, fine=False, r_load=(),
             c_load=(), sink=None):
    """Delay (input 50% to output 50%), output 20-80% time and full output ramp duration.

    tau is the full input ramp duration; tau and load broadcast over points,
    the calibrated values are scalars. fine takes the reference integration.
    load sits on the output node, and r_load and c_load hang an RC tail
    behind it (kernel._tail), the same at every point; the figures are those
    of the output node. sink, a SinkCharge, adds capacitance that depends on
    the voltage to the tail's last node. A chain evaluates itself.
    """
    if not isinstance(stage, Stage):
        return stage.evaluate(tau, load, drive, sc, c_p, lower, upper, fine, r_load, c_load, sink)
    tau, found = _integrate(stage, tau, load, np.array([0.5, upper, lower]) * stage.vdd, drive, sc, c_p, fine,
                            r_load, c_load, sink)
    delay = found[..., 0] - tau / 2
    slew = found[..., 2] - found[..., 1]
    full = slew / (upper - lower)
    return delay, slew, full


def times(stage, tau, load, swing, drive=None, sc=None, c_p=None, fine=False, r_load=(), c_load=(), sink=None):
    """Times from the start of the input ramp at which the output has moved through each fraction of its swing.

    swing holds fractions between 0 and 1, and the times of a point run along
    the last axis. Every fraction comes from the one integration that evaluate
    makes, so the 50% time less tau / 2 is its delay.
    """
    swing = np.atleast_1d(np.asarray(swing, float))
    if swing.ndim != 1 or not np.all((swing > 0) & (swing < 1)):
        raise ValueError(f"swing fractions {swing.tolist()} must lie between 0 and 1")
    if not isinstance(stage, Stage):
        return stage.times(tau, load, swing, drive, sc, c_p, fine, r_load, c_load, sink)
    return _integrate(stage, tau, load, (1.0 - swing) * stage.vdd, drive, sc, c_p, fine, r_load, c_load, sink)[1]


def _integrate(stage, tau, load, levels, drive, sc, c_p, fine, r_load, c_load, sink):
    """The points' ramp durations and their falling crossings of levels (stage coordinates), in the points' shape."""
    r_load, c_load = rc_tail(r_load, c_load)
    sink_at, sink_c = sink_arrays(sink, c_load)
    tau, load = np.broadcast_arrays(np.atleast_1d(np.asarray(tau, float)), np.atleast_1d(np.asarray(load, float)))
    shape = tau.shape
    tau, load = tau.ravel(), load.ravel()
    drive = float(stage.drive if drive is None else drive)
    sc = float(stage.sc if sc is None else sc)
    c_p = float(stage.c_p if c_p is None else c_p)
    offsets = input_offsets(stage, drive, sc)

    vdd = stage.vdd
    vectors = stage.vectors(drive, sc)
    i_on = kernel.static_current(*vectors[:SWITCHING], vdd, vdd + offsets[1].max(), vdd / 2)
    c_total = load + c_p + stage.c_m + stage.c_int
    # The window leaves the side net's charge out, so that a side device that never conducts gives the steps
    # of the stage without it. A point that has not settled by then is run again over twice the window.
    internal = float(stage.charges()[:6] @ stage.starts()) / vdd
    t_end = tau + 3.0 * (c_total + c_load.sum() + sink_c.max(initial=0.0) + internal) * vdd / i_on + 0.25 * tau
    low, high = (float(np.min(stage.curve_g)), float(np.max(stage.curve_g))) if stage.curve_g is not None \
        else (1e-9, vdd - 1e-9)
    found = np.full((tau.size, levels.size), np.nan)
    # writable copies, so that every call takes the kernel build that kernel.prepare made
    curve = np.array(offsets[0], float), np.array(offsets[1], float)
    unsettled = np.arange(tau.size)
    steps = FINE if fine else COARSE
    caps, starts = stage.charges(), stage.starts()
    for _ in range(EXTEND):
        crossings = kernel.integrate(*vectors, vdd, stage.c_m, c_total[unsettled], r_load, c_load, sink_at, sink_c,
                                     caps, starts,
                                     tau[unsettled], t_end[unsettled], *curve, low, high, levels,
                                     steps.ramp_steps, steps.tail_steps, steps.newton, steps.move * vdd,
                                     stage.side_vector(), stage.c_side or 1.0, stage.side0,
                                     stage.side_opposing)
        done = np.isfinite(crossings).all(axis=1)
        found[unsettled[done]] = crossings[done]
        unsettled = unsettled[~done]
        if unsettled.size == 0:
            break
        t_end[unsettled] *= 2
    if unsettled.size:
        raise RuntimeError(f"model output did not settle at {unsettled.size} points")
    return tau.reshape(shape), found.reshape(*shape, levels.size)
