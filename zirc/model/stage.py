import numpy as np

from zirc.cells.netlist import read_cell
from zirc.model.inverter import Device, Stage

CURVE_LOW, CURVE_HIGH = 0.03, 0.97


class StageError(ValueError):
    pass


def _parallel(devices, fits, kind):
    """Parallel devices of one kind and length as one device of their summed fingers."""
    if not devices:
        raise StageError(f"no {kind} device drives the output")
    lengths = {d.l for d in devices}
    fingers = {d.finger_width for d in devices}
    if len(lengths) != 1 or len(fingers) != 1:
        raise StageError(f"parallel {kind} devices differ in size: {[d.name for d in devices]}")
    return Device(fits[kind], fingers.pop(), float(sum(d.ng for d in devices)), lengths.pop())


def single_stage_devices(arc, fits):
    """Pull-down and pull-up of a one-stage arc whose input drives the output directly."""
    cell = read_cell(arc.cell)
    pull_down = [d for d in cell.devices if d.kind == "n" and d.gate == arc.pin
                 and {d.drain, d.source} == {arc.output, "VSS"}]
    pull_up = [d for d in cell.devices if d.kind == "p" and d.gate == arc.pin
               and {d.drain, d.source} == {arc.output, "VDD"}]
    if len(pull_down) + len(pull_up) != sum(1 for d in cell.devices if d.gate == arc.pin):
        raise StageError(f"{arc.name}: the input drives devices off the output; series stacks are not built yet")
    return _parallel(pull_down, fits, "nmos"), _parallel(pull_up, fits, "pmos")


def curve(vin, vout, vdd, output_edge):
    """Measured transfer curve in the stage's coordinates, ascending in x."""
    vin, vout = np.asarray(vin), np.asarray(vout)
    gate, out = (vin, vout) if output_edge == "fall" else (vdd - vin, vdd - vout)
    keep = (out > CURVE_LOW * vdd) & (out < CURVE_HIGH * vdd)
    if keep.sum() < 5:
        raise StageError("transfer curve has too few points between the rails")
    order = np.argsort(out[keep])
    return out[keep][order], gate[keep][order]


def build(arc, output_edge, fits, vdd, c_m, vin, vout):
    n, p = single_stage_devices(arc, fits)
    switching, opposing = (n, p) if output_edge == "fall" else (p, n)
    x, g = curve(vin, vout, vdd, output_edge)
    return Stage(switching, opposing, vdd, c_m, curve_x=x, curve_g=g)
