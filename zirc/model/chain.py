from dataclasses import dataclass

import numpy as np

from zirc.model import drive, kernel
from zirc.model import inverter
from zirc.model.inverter import EXTEND, SWITCHING, Stage, input_offsets
from zirc.model.stage import STACK_STATES, StageError, build, link_edge, links, stack_nodes, with_side

KICK_BINS = 10
NEXT_LEVELS = 3   # next stage's output at its starting rail, mid rail and final rail


class ChainError(StageError):
    pass


@dataclass
class Chain:
    """The stages of one chain arc and output edge, the pin's stage first, integrated as one system.

    Every stage is in its own coordinates (gate rising, output falling). The
    last stage carries the calibrated drive, C_P and short-circuit weight, and
    the stages before it carry a measured short-circuit weight (drive.weight).
    Each inner net is loaded by its measured capacitance, which holds its own
    stage's junctions and gate-drain share, the next stage's gate with that
    stage's output held, and any net that joins it through a device part way
    through its swing, except a side net, which is a state of its stage
    (Stage.side) and is held in the runs that measure the inner net.
    The next stage's output kicks the inner net back through kick, measured
    apart from that stage's C_M because the device charges are not reciprocal.
    Both are kept in bins of level, in the coordinates of the stage whose
    output sets that level. The stack nodes of the next stage give charge
    back into the inner net through back, one figure per stack state in the
    kernel's order, measured apart for the same reason. The capacitance has a row of bins for each level
    of the next stage's output (flow.jobs.chain.next_levels) and is interpolated between
    them, and a single row is taken as the same at every level.
    """
    stages: list
    nets: list              # inner nets, one fewer than the stages
    capacitance: list       # per inner net, charge per volt in bins of its own level, a row per next output level
    kick: list              # per inner net, charge per volt from the next stage's output in bins of its level
    back: list = None       # per inner net, charge per volt from each stack node of the next stage

    def __post_init__(self):
        if len(self.stages) < 2:
            raise ChainError(f"a chain has at least two stages, got {len(self.stages)}")
        if not len(self.nets) == len(self.capacitance) == len(self.kick) == len(self.stages) - 1:
            raise ChainError(f"{len(self.stages)} stages need {len(self.stages) - 1} inner nets, capacitances "
                             f"and kicks, got {len(self.nets)}, {len(self.capacitance)} and {len(self.kick)}")
        # a single figure is the same at every level
        self.kick = [np.full(KICK_BINS, float(c)) if np.ndim(c) == 0 else np.asarray(c, float) for c in self.kick]
        if not all(c.shape == (KICK_BINS,) for c in self.kick):
            raise ChainError(f"inner net kicks need {KICK_BINS} bins each, got {[c.size for c in self.kick]}")
        self.capacitance = [np.broadcast_to(np.asarray(c, float), (NEXT_LEVELS, KICK_BINS)).copy()
                            if np.ndim(c) < 2 and np.size(c) in (1, KICK_BINS) else np.asarray(c, float)
                            for c in self.capacitance]
        if not all(c.shape == (NEXT_LEVELS, KICK_BINS) for c in self.capacitance):
            raise ChainError(f"inner net capacitances need {KICK_BINS} bins, in one row or one row for each of "
                             f"{NEXT_LEVELS} next output levels, got {[c.shape for c in self.capacitance]}")
        if not all(np.isfinite(c).all() and (c > 0).all() for c in self.capacitance):
            raise ChainError(f"inner net capacitances {[c.tolist() for c in self.capacitance]} must be positive")
        if not all(np.isfinite(c).all() and (c >= 0).all() for c in self.kick):
            raise ChainError(f"inner net kicks {[c.tolist() for c in self.kick]} must be finite and not negative")
        if self.back is None:
            self.back = [np.zeros(STACK_STATES) for _ in self.nets]
        self.back = [np.asarray(c, float) for c in self.back]
        if len(self.back) != len(self.nets) or not all(c.shape == (STACK_STATES,) for c in self.back):
            raise ChainError(f"inner nets need {STACK_STATES} stack node charges each, got "
                             f"{[c.shape for c in self.back]} for {len(self.nets)} nets")
        if not all(np.isfinite(c).all() for c in self.back):
            raise ChainError(f"stack node charges {[c.tolist() for c in self.back]} must be finite")

    # the calibrated parameters of the last stage
    @property
    def last(self):
        return self.stages[-1]

    @property
    def vdd(self):
        return self.last.vdd

    @property
    def drive(self):
        return self.last.drive

    @drive.setter
    def drive(self, value):
        self.last.drive = value

    @property
    def c_p(self):
        return self.last.c_p

    @c_p.setter
    def c_p(self, value):
        self.last.c_p = value

    @property
    def sc(self):
        return self.last.sc

    @sc.setter
    def sc(self, value):
        self.last.sc = value

    @property
    def c_m(self):
        return self.stages[0].c_m

    @property
    def stacked(self):
        return any(stage.stacked for stage in self.stages)

    def as_dict(self):
        return {"chain": [stage.as_dict() for stage in self.stages], "nets": list(self.nets),
                "capacitance": [c.tolist() for c in self.capacitance], "kick": [c.tolist() for c in self.kick],
                "back": [c.tolist() for c in self.back]}

    @classmethod
    def from_dict(cls, data):
        missing = sorted({"chain", "nets", "capacitance", "kick", "back"} - set(data))
        if missing:
            raise KeyError(f"chain record lacks {', '.join(missing)}; rerun `make lib`")
        return cls([Stage.from_dict(stage) for stage in data["chain"]], list(data["nets"]),
                   list(data["capacitance"]), list(data["kick"]), list(data["back"]))

    def settings(self, drive=None, sc=None, c_p=None):
        """Drive, short-circuit weight and C_P of every stage, the trial values in place of the calibrated ones."""
        out = [(stage.drive, stage.sc, stage.c_p) for stage in self.stages[:-1]]
        out.append((float(self.drive if drive is None else drive), float(self.sc if sc is None else sc),
                    float(self.c_p if c_p is None else c_p)))
        return out

    def crossings(self, tau, load, drive=None, sc=None, c_p=None, lower=0.2, upper=0.8, fine=False,
                  inner=False, r_load=(), c_load=(), swing=None, sink=None, side_levels=None):
        """Per point and stage, the times of the output's 50%, upper and lower crossings (stage coordinates).

        The last output carries load and the RC tail of r_load, c_load and sink, as in inverter.evaluate.
        With swing, the crossings are those of each of its fractions of the output's swing instead.
        With side_levels (volts in each stage's coordinates, a row per stage, as many as the levels), the
        falling crossings of each stage's side net follow the outputs', and a point waits for them with inner.
        """
        r_load, c_load = inverter.rc_tail(r_load, c_load)
        sink_at, sink_c = inverter.sink_arrays(sink, c_load)
        tau, load = np.broadcast_arrays(np.atleast_1d(np.asarray(tau, float)),
                                        np.atleast_1d(np.asarray(load, float)))
        shape = tau.shape
        tau, load = tau.ravel(), load.ravel()
        vdd, count = self.vdd, len(self.stages)
        settings = self.settings(drive, sc, c_p)

        # per stage devices, curves and charges
        devices = np.zeros((count, kernel.LINK_ROWS, 11))
        offsets = [input_offsets(stage, d, s) for stage, (d, s, _) in zip(self.stages, settings)]
        width = max(o[0].size for o in offsets)
        curve_x, curve_offset = np.zeros((count, width)), np.zeros((count, width))
        lengths = np.zeros(count, np.int64)
        low, high = np.zeros(count), np.zeros(count)
        caps, starts, c_m = np.zeros((count, kernel.LINK_CAPS)), np.zeros((count, kernel.SIZE)), np.zeros(count)
        fixed, charge, i_on = np.zeros(count), np.zeros(count), np.zeros(count)
        for k, (stage, (d, s, c), (x, offset)) in enumerate(zip(self.stages, settings, offsets)):
            devices[k, :8] = np.array(stage.vectors(d, s))
            devices[k, 8] = stage.side_vector()
            lengths[k] = x.size
            curve_x[k, :x.size], curve_offset[k, :x.size] = x, offset
            curve_x[k, x.size:], curve_offset[k, x.size:] = x[-1], offset[-1]
            low[k], high[k] = (float(np.min(stage.curve_g)), float(np.max(stage.curve_g))) \
                if stage.curve_g is not None else (1e-9, vdd - 1e-9)
            caps[k, :12], starts[k, :6], c_m[k] = stage.charges(), stage.starts(), stage.c_m
            charge[k] = float(stage.charges()[:6] @ stage.starts()) / vdd
            if stage.side is not None:
                caps[k, 12:], starts[k, 6] = (stage.c_side, float(stage.side_opposing)), stage.side0
                charge[k] += stage.c_side * stage.side0 / vdd
            i_on[k] = kernel.static_current(*devices[k][:SWITCHING], vdd, vdd + offset.max(), vdd / 2)
            fixed[k] = c if k + 1 < count else c + stage.c_m + stage.c_int
        kick = np.vstack([*self.kick, np.zeros(KICK_BINS)])
        back = np.vstack([*self.back, np.zeros(STACK_STATES)])
        nets = np.stack([*self.capacitance, np.zeros((NEXT_LEVELS, KICK_BINS))])
        c_out = np.tile(fixed, (tau.size, 1))
        c_out[:, -1] += load
        ending = c_out.copy()
        ending[:, -1] += c_load.sum() + sink_c.max(initial=0.0)
        t_end = 1.25 * tau + 3.0 * vdd * ((ending + nets.max(axis=(1, 2)) + charge) / i_on).sum(axis=1)

        levels = np.array([0.5, upper, lower]) * vdd if swing is None else (1.0 - np.asarray(swing, float)) * vdd
        sided = side_levels is not None
        side_levels = np.full((count, levels.size), np.nan) if not sided else \
            np.broadcast_to(np.asarray(side_levels, float), (count, levels.size)).copy()
        rows = 2 * count if sided else count
        result = np.full((tau.size, rows, levels.size), np.nan)
        unsettled = np.arange(tau.size)
        steps = inverter.FINE if fine else inverter.COARSE
        for _ in range(EXTEND):
            found = kernel.integrate_chain(devices, vdd, c_m, kick, back, nets, c_out[unsettled], r_load, c_load,
                                           sink_at, sink_c, caps, starts, tau[unsettled], t_end[unsettled], curve_x,
                                           curve_offset, lengths, low, high, levels, side_levels,
                                           steps.ramp_steps, steps.tail_steps, steps.newton, steps.move * vdd, inner)
            wanted = found[:, :count] if inner else found[:, count - 1:count, :]
            done = np.isfinite(wanted).all(axis=(1, 2))
            result[unsettled[done]] = found[done, :rows]
            unsettled = unsettled[~done]
            if unsettled.size == 0:
                break
            t_end[unsettled] *= 2
        if unsettled.size:
            raise RuntimeError(f"chain output did not settle at {unsettled.size} points")
        return result.reshape(*shape, rows, levels.size), tau.reshape(shape)

    def evaluate(self, tau, load, drive=None, sc=None, c_p=None, lower=0.2, upper=0.8, fine=False, r_load=(),
                 c_load=(), sink=None):
        """Delay, 20-80% time and full ramp duration of the chain's output, as inverter.evaluate gives a stage's."""
        result, tau = self.crossings(tau, load, drive, sc, c_p, lower, upper, fine, r_load=r_load, c_load=c_load,
                                     sink=sink)
        last = result[..., -1, :]
        delay = last[..., 0] - tau / 2
        slew = last[..., 2] - last[..., 1]
        return delay, slew, slew / (upper - lower)

    def times(self, tau, load, swing, drive=None, sc=None, c_p=None, fine=False, r_load=(), c_load=(), sink=None):
        """Times of the chain's output through fractions of its swing, as inverter.times gives a stage's."""
        result, _ = self.crossings(tau, load, drive, sc, c_p, fine=fine, r_load=r_load, c_load=c_load, swing=swing,
                                   sink=sink)
        return result[..., -1, :]

    def inner(self, tau, load, lower=0.2, upper=0.8, fine=False):
        """Delay from the input's 50% and lower-to-upper time of every stage's output, stages in the last axis."""
        result, tau = self.crossings(tau, load, lower=lower, upper=upper, fine=fine, inner=True)
        return result[..., 0] - tau[..., None] / 2, result[..., 2] - result[..., 1]


def build_chain(arc, output_edge, fits, vdd, terms, curves):
    """Chain of one arc and output edge from its measured terms and each stage's transfer curve.

    terms are chain_terms, with the stack terms of each stacked link under
    links (link_terms), the drive runs of each stage before the last under
    drive (flow.jobs.drive.drive_job) and the stack node charges under back
    (back_terms). A stacked link takes its C_M from its stack terms, measured
    with its internal nets held, and has no stage coupling run.
    A stage before the last takes its short-circuit weight from its drive runs
    (drive.weight).
    """
    chain = links(arc, output_edge)
    stacks = terms.get("links") or [None] * len(chain)
    if len(curves) != len(chain) or len(terms["c_m"]) != len(chain) or len(stacks) != len(chain):
        raise ChainError(f"{arc.name}: {len(chain)} stages, but {len(curves)} transfer curves, "
                         f"{len(terms['c_m'])} couplings and {len(stacks)} stack terms")
    if list(terms["nets"]) != [link.output for link in chain[:-1]]:
        raise ChainError(f"{arc.name}: measured inner nets {terms['nets']} are not the chain's "
                         f"{[link.output for link in chain[:-1]]}")
    stages = []
    for link, c_m, curve, stack in zip(chain, terms["c_m"], curves, stacks):
        edge = link_edge(arc, link.index, output_edge)
        if stack:
            c_m, nodes = stack["c_m"], stack["nodes"]
        elif stack_nodes(link, edge):
            raise ChainError(f"{arc.name}: stage {link.index} ({link.pin} to {link.output}) has stack nodes "
                             "but no stack terms")
        elif c_m is None:
            raise ChainError(f"{arc.name}: stage {link.index} ({link.pin} to {link.output}) has no coupling run")
        else:
            nodes = None
        stage = build(link, edge, fits, vdd, c_m, curve["vin"], curve["vout"], nodes)
        stages.append(with_side(stage, link, edge, nodes or {}))

    # measured short-circuit weight of the stages before the last
    runs = terms.get("drive")
    if runs is None or len(runs) != len(chain) - 1:
        raise ChainError(f"{arc.name}: {len(chain)} stages need {len(chain) - 1} drive runs, got "
                         f"{'none' if runs is None else len(runs)}")
    for k, (stage, found) in enumerate(zip(stages, runs)):
        rising = link_edge(arc, k, output_edge) == "fall"
        stage.sc = drive.weight(stage, rising, found, f"{arc.name} stage {k} {output_edge}")
    if len(terms.get("back") or []) != len(chain) - 1:
        raise ChainError(f"{arc.name}: {len(chain) - 1} inner nets need their stack node charges, got "
                         f"{len(terms.get('back') or [])}")
    return Chain(stages, list(terms["nets"]), list(terms["capacitance"]), list(terms["kick"]), list(terms["back"]))
