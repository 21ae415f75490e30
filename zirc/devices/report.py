from zirc import kit
from zirc.devices.alpha import LENGTH, PHI
from zirc.devices.sweep import BIAS, DEVICES, STEP

REPORT = kit.ROOT / "reports" / "devices.md"


def _number(value):
    text = f"{value:.2f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def _listing(values, scale=1.0):
    words = [_number(v * scale) for v in values]
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else words[0]


def _percent(value):
    return f"{100 * value:.2f}"


def _point(worst):
    return (f"W {worst['w_finger'] * 1e6:g} um, VSB {worst['vsb']:g} V, "
            f"VGS {worst['vgs']:.2f} V, VDS {worst['vds']:.2f} V")


def _parameter_rows(nmos, pmos):
    rows = [
        ("VT0", "V", lambda f: f"{f.params.vt0:.4f}"),
        ("alpha", "", lambda f: f"{f.params.alpha:.4f}"),
        ("B", "uA/V^alpha", lambda f: f"{f.params.b * 1e6:.3f}"),
        ("K", "V^(1-m)", lambda f: f"{f.params.k:.4f}"),
        ("m", "", lambda f: f"{f.params.m:.4f}"),
        ("lambda", "1/V", lambda f: f"{f.params.lam:.4f}"),
        ("gamma", "V^0.5", lambda f: f"{f.params.gamma:.4f}"),
        ("dW", "nm", lambda f: f"{f.params.dw * 1e9:.1f}"),
        ("eta (VT drop per volt of VDS)", "", lambda f: f"{f.params.eta:.4f}"),
        ("knee width", "mV", lambda f: f"{f.params.smooth * 1e3:.1f}"),
        ("on-current, 1 um finger", "uA", lambda f: f"{_on_current(f, 1e-6) * 1e6:.1f}"),
        ("worst error, fitted points", "%", lambda f: _percent(f.fit_error)),
        ("rms error, fitted points", "%", lambda f: _percent(f.rms_error)),
        ("held-out error", "%", lambda f: _percent(f.heldout_error)),
        ("worst held-out point", "", lambda f: _point(f.worst)),
    ]
    return [f"| {name} | {unit} | {show(nmos)} | {show(pmos)} |" for name, unit, show in rows]


def _on_current(fit, width):
    return fit.on_current[min(range(len(fit.widths)), key=lambda i: abs(fit.widths[i] - width))]


def render(fits, limit, playback=None):
    """Markdown text of the report; `fits` maps corner name to {"nmos": fit, "pmos": fit}."""
    nmos, pmos = DEVICES["nmos"], DEVICES["pmos"]
    lines = [
        "Made by `zirc devices`, which `make lib` runs.",
        "",
        "# Device fits",
        "",
        f"We fit the alpha-power law of Sakurai and Newton to ngspice DC sweeps of `{nmos.model}` and "
        f"`{pmos.model}` (PSP 103.6) at each corner. Every sweep is one finger of L = {LENGTH * 1e9:g} nm, "
        f"with VGS and VDS from 0 to VDD in {STEP * 1e3:g} mV steps and VSB at {_listing(BIAS)} V. "
        f"The nMOS is fitted at finger widths {_listing(nmos.fit_widths, 1e6)} um "
        f"and the pMOS at {_listing(pmos.fit_widths, 1e6)} um. pMOS voltages and currents are magnitudes, and the "
        f"body-effect potential phi is held at {PHI:g} V.",
        "",
        "Two terms are added to the plain law, and both are fitted with the rest. The threshold drops by eta "
        "per volt of VDS (drain-induced barrier lowering), and the overdrive VGS - VT passes through a softplus "
        "knee of fitted width instead of a hard corner at threshold. Without them the fit overstated the "
        "current at moderate overdrive, where a slow input switches a gate, and the driver model missed its "
        "held-out bound at slow_1p08V_m40C (worst ratio 1.22 in `make accuracy`, with the plain law).",
        "",
        f"The {_listing([nmos.heldout_width], 1e6)} um width and one bias point in five are held back. The held-out "
        "error is the worst |ID_fit - ID_spice| over those points with VGS above the fitted VT, as a fraction of "
        "the on-current of the same width (VGS = VDS = VDD, VSB = 0). The fit weights VGS below 0.4 V by 0.1 "
        f"and ends with Lp norms up to L12, so it leans towards the worst point. A device type above "
        f"{100 * limit:g}% is a miss, and its corner is not characterised.",
        "",
        "| corner | nMOS held-out (%) | pMOS held-out (%) | result |",
        "|---|---|---|---|",
    ]
    for corner in kit.corners():
        if corner.name not in fits:
            lines.append(f"| {corner.name} | | | not fitted |")
            continue
        pair = fits[corner.name]
        result = "miss" if any(fit.heldout_error > limit for fit in pair.values()) else "pass"
        lines.append(f"| {corner.name} | {_percent(pair['nmos'].heldout_error)} | "
                     f"{_percent(pair['pmos'].heldout_error)} | {result} |")

    for corner in kit.corners():
        if corner.name not in fits:
            continue
        pair = fits[corner.name]
        lines += [
            "",
            f"## {corner.name}",
            "",
            f"Section `{corner.section}`, VDD {corner.vdd:.2f} V, {corner.temp:g} C.",
            "",
            "| parameter | unit | nMOS | pMOS |",
            "|---|---|---|---|",
            *_parameter_rows(pair["nmos"], pair["pmos"]),
        ]

    if playback:
        lines += ["", "## Playback", "", *playback]
    return "\n".join(lines) + "\n"


def write(fits, limit, playback=None, path=None):
    path = path or REPORT
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(fits, limit, playback))
    return path
