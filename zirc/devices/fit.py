import json
import os
from dataclasses import dataclass

import lmfit
import numpy as np

from zirc import kit
from zirc.devices import playback, report, sweep as sweeps
from zirc.devices.alpha import LENGTH, AlphaParams
from zirc.spice.pool import fork_map

BUILD = kit.ROOT / "build" / "devices"
LIMIT = 0.05            # held-out error limit, fraction of the on-current
GATE_FLOOR = 0.4        # full weight from this VGS up (V)
LOW_WEIGHT = 0.1
HOLD_EVERY = 5          # every fifth bias point held back
HOLD_AT = 2
POWERS = (2, 4, 8, 12)
KNEE_SLOPE = 1.5        # subthreshold slope factor n of the threshold knee, n kT/q
PLAYBACK_CORNER = "typ_1p20V_25C"


class DeviceError(ValueError):
    pass


class DeviceMiss(DeviceError):
    pass


@dataclass
class DeviceFit:
    device: str
    model: str
    corner: str
    params: AlphaParams
    heldout_error: float    # worst held-out |error| / on-current
    fit_error: float        # worst over the fitted points
    rms_error: float
    worst: dict             # bias and width of the worst held-out point
    on_current: list        # per swept width (A)
    widths: list            # finger widths (m), held-out width last
    evaluations: int

    @property
    def miss(self):
        return not self.heldout_error <= LIMIT

    def as_dict(self):
        return {
            "device": self.device,
            "model": self.model,
            "corner": self.corner,
            "params": self.params.as_dict(),
            "heldout_error": self.heldout_error,
            "fit_error": self.fit_error,
            "rms_error": self.rms_error,
            "worst": self.worst,
            "on_current": self.on_current,
            "widths": self.widths,
            "evaluations": self.evaluations,
            "miss": self.miss,
        }

    @classmethod
    def from_dict(cls, data):
        values = {name: data[name] for name in cls.__dataclass_fields__ if name != "params"}
        for name in ("heldout_error", "fit_error", "rms_error"):
            values[name] = float(values[name])
        return cls(params=AlphaParams.from_dict(data["params"]), **values)


def held_back(count):
    return (np.arange(count * count) % HOLD_EVERY == HOLD_AT).reshape(count, count)


# FIT
def fit_sweep(sweep):
    """Alpha-power fit of one device type at one corner, with its held-out error."""
    device, vdd = sweep.device, sweep.corner.vdd
    count = len(sweep.axis)
    width = np.array(sweep.widths)[:, None, None, None]
    bias = np.array(sweeps.BIAS)[None, :, None, None]
    vgs = sweep.axis[None, None, :, None]
    vds = sweep.axis[None, None, None, :]
    shape = sweep.current.shape
    width, bias, vgs, vds = (np.broadcast_to(a, shape) for a in (width, bias, vgs, vds))
    on = np.broadcast_to(sweep.on_current()[:, None, None, None], shape)

    held = np.broadcast_to(held_back(count), shape)
    extra = np.broadcast_to((np.array(sweep.widths) == device.heldout_width)[:, None, None, None], shape)
    fitted = ~held & ~extra
    weight = np.where(vgs >= GATE_FLOOR, 1.0, LOW_WEIGHT)[fitted]

    target = sweep.current[fitted]
    scale = 0.01 * on[fitted]   # residuals in percent of the on-current
    args = (vgs[fitted], vds[fitted], bias[fitted], width[fitted])

    def model(values, vgs, vds, vsb, w_finger):
        return params_of(values, device.polarity).current(vgs, vds, vsb, w_finger)

    def residual(params, power):
        error = weight * (model(params.valuesdict(), *args) - target) / scale
        return np.sign(error) * np.abs(error) ** (power / 2)

    # start and bounds
    # b is fitted in uA / V^alpha and dW in um, so one finite-difference step suits every parameter.
    wide = np.argmax(device.fit_widths)
    start_b = sweep.on_current()[wide] / (device.fit_widths[wide] / LENGTH * (vdd - 0.35) ** 1.3 * (1 + 0.1 * vdd))
    params = lmfit.Parameters()
    params.add("vt0", 0.35, min=0.05, max=1.0)
    params.add("alpha", 1.3, min=1.0, max=2.5)
    params.add("b", start_b * 1e6, min=0.0)
    params.add("k", 0.8, min=0.05, max=5.0)
    params.add("m", 0.7, min=0.1, max=2.0)
    params.add("lam", 0.1, min=0.0, max=2.0)
    params.add("gamma", 0.2, min=0.0, max=1.5)
    params.add("dw", 0.0, min=-0.3, max=0.3)
    params.add("eta", 0.02, min=0.0, max=0.3)
    params.add("smooth", knee(sweep.corner.temp), min=0.01, max=0.2)

    # Least squares first, then Lp norms that lean towards the worst point,
    # because the limit is set on the worst held-out error.
    evaluations = 0
    for power in POWERS:
        result = lmfit.minimize(residual, params, method="leastsq", kws={"power": power})
        params = result.params
        evaluations += result.nfev
    fitted_params = params_of(params.valuesdict(), device.polarity)

    # errors above threshold
    model_current = fitted_params.current(vgs, vds, bias, width)
    error = np.abs(model_current - sweep.current) / on
    above = vgs > fitted_params.threshold(bias)
    heldout = (held | extra) & above
    fit_points = fitted & above
    worst = np.unravel_index(np.argmax(np.where(heldout, error, -1.0)), shape)

    return DeviceFit(
        device=device.name,
        model=device.model,
        corner=sweep.corner.name,
        params=fitted_params,
        heldout_error=float(error[heldout].max()),
        fit_error=float(error[fit_points].max()),
        rms_error=float(np.sqrt(np.mean(error[fit_points] ** 2))),
        worst={"w_finger": float(width[worst]), "vsb": float(bias[worst]),
               "vgs": float(vgs[worst]), "vds": float(vds[worst])},
        on_current=[float(x) for x in sweep.on_current()],
        widths=list(sweep.widths),
        evaluations=evaluations,
    )


def knee(temp_c):
    return KNEE_SLOPE * 8.617333e-5 * (temp_c + 273.15)


def params_of(values, polarity):
    return AlphaParams(vt0=values["vt0"], alpha=values["alpha"], b=values["b"] * 1e-6, k=values["k"],
                       m=values["m"], lam=values["lam"], gamma=values["gamma"], dw=values["dw"] * 1e-6,
                       polarity=polarity, smooth=values["smooth"], eta=values["eta"])


def fit_sweeps(sweep_list, workers=None):
    workers = min(workers or os.cpu_count(), len(sweep_list))
    if workers == 1:
        return [fit_sweep(item) for item in sweep_list]
    return fork_map(fit_sweep, sweep_list, workers)


# STORAGE
def path_of(corner_name, folder=None):
    return (folder or BUILD) / f"{corner_name}.json"


def save(corner, fits, folder=None):
    corner = sweeps.as_corner(corner)
    path = path_of(corner.name, folder)
    path.parent.mkdir(parents=True, exist_ok=True)
    record = {
        "corner": corner.name,
        "section": corner.section,
        "vdd": corner.vdd,
        "temp": corner.temp,
        "limit": LIMIT,
        "devices": {fit.device: fit.as_dict() for fit in fits},
    }
    partial = path.with_suffix(".json.partial")
    partial.write_text(json.dumps(record, indent=1) + "\n")
    partial.replace(path)
    return path


def read(corner_name, folder=None):
    """Saved fits of a corner, misses included."""
    kit.corner(corner_name)
    path = path_of(corner_name, folder)
    if not path.is_file():
        raise DeviceError(f"no device fit for corner {corner_name}: {path} is missing (run `zirc devices`)")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DeviceError(f"{path} is not valid JSON ({error}); rerun `zirc devices`") from None
    try:
        fits = {name: DeviceFit.from_dict(record["devices"][name]) for name in sweeps.DEVICES}
        found = record["corner"]
    except (KeyError, TypeError, ValueError) as error:
        raise DeviceError(f"{path} is not a device fit record ({error!r}); rerun `zirc devices`") from None
    if found != corner_name or any(fit.corner != corner_name for fit in fits.values()):
        raise DeviceError(f"{path} holds corner {found}, not {corner_name}")
    return fits


def load(corner_name, folder=None):
    """Fitted parameters of a corner as {"nmos": AlphaParams, "pmos": AlphaParams}."""
    fits = read(corner_name, folder)
    missed = [fit for fit in fits.values() if fit.miss]
    if missed:
        text = ", ".join(f"{fit.model} held-out error {100 * fit.heldout_error:.2f}%" for fit in missed)
        raise DeviceMiss(f"corner {corner_name} is not characterised: {text} of the on-current, limit {100 * LIMIT:g}%")
    return {name: fit.params for name, fit in fits.items()}


# COMMAND
def fit_all(corners=None, workers=None):
    """Sweep, fit and save every device type at each corner, then rewrite the report if that is every corner."""
    corners = [sweeps.as_corner(c) for c in (corners or kit.corners())]
    swept = sweeps.run(corners, workers=workers)
    fits = fit_sweeps(list(swept.values()), workers)

    by_corner = {corner.name: {} for corner in corners}
    for fit in fits:
        by_corner[fit.corner][fit.device] = fit
    for corner in corners:
        save(corner, by_corner[corner.name].values())

    # a refit of the playback corner makes its playback stale
    if PLAYBACK_CORNER in by_corner:
        _playback_path().unlink(missing_ok=True)
    # the committed report holds every corner, so a run at some corners leaves it alone
    if every_corner(corners):
        _report()
    return by_corner


def every_corner(corners):
    return sorted(sweeps.as_corner(c).name for c in corners) == sorted(c.name for c in kit.corners())


def _playback_path():
    return playback.FOLDER / f"{PLAYBACK_CORNER}.json"


def _report():
    """reports/devices.md from the saved fits, or None where a corner has none, so a scoped build keeps it."""
    saved = {c.name: read(c.name) for c in kit.corners() if path_of(c.name).is_file()}
    if len(saved) < len(kit.corners()):
        return None
    path = _playback_path()
    lines = playback.report_lines(PLAYBACK_CORNER, json.loads(path.read_text())) if path.is_file() else None
    return report.write(saved, LIMIT, lines)


def run_playback(workers=None):
    """The inverter of fitted B-source devices against the PSP cell at the playback corner, then the report."""
    rows = playback.compare(PLAYBACK_CORNER, load(PLAYBACK_CORNER), workers=workers)
    path = _playback_path()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(rows, indent=1) + "\n")
    return _report()
