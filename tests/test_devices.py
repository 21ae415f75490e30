import json

import numpy as np
import pytest

from zirc import kit
from zirc.devices import fit, playback, sweep
from zirc.devices.alpha import AlphaParams
from zirc.spice import deck
from zirc.spice.pool import Job, run_jobs

CORNER = "typ_1p20V_25C"
HAND = AlphaParams(vt0=0.4, alpha=1.5, b=5e-5, k=0.6, m=0.5, lam=0.2, gamma=0.25, dw=0.05e-6)
KNEE = AlphaParams(vt0=0.4, alpha=1.5, b=5e-5, k=0.6, m=0.5, lam=0.2, gamma=0.25, dw=0.05e-6, smooth=0.03, eta=0.05)


@pytest.fixture(scope="module")
def typical():
    return sweep.run([CORNER], workers=2, use_cache=False)


# ALPHA-POWER LAW
def test_saturation_by_hand():
    # VT = 0.4 + 0.25 (sqrt(0.8 + 0.3) - sqrt(0.8)) = 0.438595 V, so VGS - VT = 0.761405 V
    # W / L = 2 (1.0 - 0.05) um / 130 nm = 14.6154
    # VD0 = 0.6 * 0.761405^0.5 = 0.523551 V, below VDS = 1.0 V
    # ID = 5e-5 * 14.6154 * 0.761405^1.5 * (1 + 0.2 * 1.0) = 582.619 uA
    current = HAND.current(vgs=1.2, vds=1.0, vsb=0.3, w_finger=1.0e-6, ng=2, l=130e-9)
    assert float(HAND.threshold(0.3)) == pytest.approx(0.438595, abs=1e-6)
    assert float(HAND.vd0(1.2, 0.3)) == pytest.approx(0.523551, abs=1e-6)
    assert float(current) == pytest.approx(582.619e-6, rel=1e-5, abs=0)


def test_linear_by_hand():
    # VDS = 0.2 V is below VD0 = 0.523551 V
    # ID0 = 5e-5 * 14.6154 * 0.761405^1.5 * (1 + 0.2 * 0.2) = 504.937 uA
    # ID = 504.937 uA * (2 - 0.382006) * 0.382006 = 312.093 uA
    current = HAND.current(vgs=1.2, vds=0.2, vsb=0.3, w_finger=1.0e-6, ng=2, l=130e-9)
    assert float(current) == pytest.approx(312.093e-6, rel=1e-5, abs=0)


def test_off_below_threshold():
    assert float(HAND.current(vgs=0.43, vds=1.0, vsb=0.3)) == 0.0


# KNEE AND DIBL
def test_saturation_with_knee_by_hand():
    # VT = 0.438595 - 0.05 * 1.0 = 0.388595 V, so VGS - VT = 0.111405 V, 3.71349 knee widths
    # overdrive = 0.03 ln(1 + e^3.71349) = 0.03 ln(41.9965) = 0.112128 V
    # VD0 = 0.6 * 0.112128^0.5 = 0.200913 V, below VDS = 1.0 V
    # ID = 5e-5 * 14.6154 * 0.112128^1.5 * (1 + 0.2 * 1.0) = 32.9253 uA
    current = KNEE.current(vgs=0.5, vds=1.0, vsb=0.3, w_finger=1.0e-6, ng=2, l=130e-9)
    assert float(KNEE.threshold(0.3, 1.0)) == pytest.approx(0.388595, abs=1e-6)
    assert float(KNEE.overdrive(0.5, 0.3, 1.0)) == pytest.approx(0.112128, abs=1e-6)
    assert float(KNEE.vd0(0.5, 0.3, 1.0)) == pytest.approx(0.200913, abs=1e-6)
    assert float(current) == pytest.approx(32.9253e-6, rel=1e-5, abs=0)


def test_linear_with_knee_by_hand():
    # VT = 0.438595 - 0.05 * 0.05 = 0.436095 V, so VGS - VT = 0.063905 V, 2.13015 knee widths
    # overdrive = 0.03 ln(1 + e^2.13015) = 0.03 ln(9.41615) = 0.0672728 V
    # VD0 = 0.6 * 0.0672728^0.5 = 0.155622 V, above VDS = 0.05 V
    # ID0 = 5e-5 * 14.6154 * 0.0672728^1.5 * (1 + 0.2 * 0.05) = 12.8784 uA
    # ID = 12.8784 uA * (2 - 0.321291) * 0.321291 = 6.94601 uA
    current = KNEE.current(vgs=0.5, vds=0.05, vsb=0.3, w_finger=1.0e-6, ng=2, l=130e-9)
    assert float(KNEE.vd0(0.5, 0.3, 0.05)) == pytest.approx(0.155622, abs=1e-6)
    assert float(current) == pytest.approx(6.94601e-6, rel=1e-5, abs=0)


def test_knee_below_threshold():
    # VGS - VT = 0.3 - 0.388595 = -0.088595 V, -2.95318 knee widths
    # overdrive = 0.03 ln(1 + e^-2.95318) = 0.03 ln(1.0521735) = 1.52574 mV
    # VD0 = 0.6 * 1.52574e-3^0.5 = 23.436 mV, below VDS = 1.0 V
    # ID = 5e-5 * 14.6154 * 1.52574e-3^1.5 * (1 + 0.2 * 1.0) = 52.2616 nA, where the plain law gives none
    current = KNEE.current(vgs=0.3, vds=1.0, vsb=0.3, w_finger=1.0e-6, ng=2, l=130e-9)
    assert float(current) == pytest.approx(52.2616e-9, rel=1e-5, abs=0)
    assert float(HAND.current(vgs=0.3, vds=1.0, vsb=0.3, w_finger=1.0e-6, ng=2, l=130e-9)) == 0.0


# SWEEPS
def test_sweep_rises_with_gate(typical):
    for name in sweep.DEVICES:
        result = typical[name, CORNER]
        on_state = result.current[1, 0, :, -1]
        assert np.all(np.diff(on_state[result.axis >= 0.1]) > 0)
        assert 50e-6 < result.on_current()[0] < 1e-3


# FIT
def test_typical_fit_within_limit(typical):
    for result in fit.fit_sweeps(list(typical.values()), workers=2):
        assert not result.miss
        assert 0 < result.heldout_error < fit.LIMIT
        assert 0.2 < result.params.vt0 < 0.7


def test_missing_corner(tmp_path):
    with pytest.raises(fit.DeviceError, match=f"no device fit for corner {CORNER}.*missing"):
        fit.load(CORNER, folder=tmp_path)


def test_garbled_record(tmp_path):
    (tmp_path / f"{CORNER}.json").write_text('{"corner": "typ_1p20V_25C", "devices": {"nmos": ')
    with pytest.raises(fit.DeviceError, match="not valid JSON"):
        fit.load(CORNER, folder=tmp_path)

    (tmp_path / f"{CORNER}.json").write_text(json.dumps({"corner": CORNER, "devices": {"nmos": {}}}))
    with pytest.raises(fit.DeviceError, match="not a device fit record"):
        fit.load(CORNER, folder=tmp_path)


def test_miss_is_refused(tmp_path):
    def record(device, error):
        return fit.DeviceFit(device=device, model=f"sg13_lv_{device}", corner=CORNER, params=HAND,
                             heldout_error=error, fit_error=error, rms_error=0.01, worst={},
                             on_current=[], widths=[], evaluations=1)

    fit.save(CORNER, [record("nmos", 0.03), record("pmos", 0.06)], folder=tmp_path)
    assert fit.read(CORNER, folder=tmp_path)["pmos"].miss
    with pytest.raises(fit.DeviceMiss, match="sg13_lv_pmos held-out error 6.00%"):
        fit.load(CORNER, folder=tmp_path)


# PLAYBACK
def test_playback_follows_the_law(tmp_path):
    pmos = AlphaParams(vt0=0.42, alpha=1.7, b=2.5e-5, k=0.65, m=0.7, lam=0.5, gamma=0.3, dw=-0.02e-6, polarity=-1)
    params = {"nmos": HAND, "pmos": pmos}
    netlist = playback.write_netlist(CORNER, params, folder=tmp_path)
    corner = kit.corner(CORNER)
    count = len(sweep.axis(corner.vdd))

    jobs = []
    for name, device in sweep.DEVICES.items():
        text = deck.render("device_dc.sp", device=playback.subcircuit_name(device), length="130n",
                           header=f".include {netlist}", gate=device.gate, drain=device.drain, bulk=device.bulk)
        point = {"params": {"wf": 1.0e-6, "vsb": 0.3},
                 "analysis": f"dc vd 0 {corner.vdd:g} {sweep.STEP:g} vg 0 {corner.vdd:g} {sweep.STEP:g}",
                 "measure": "zirc.devices.sweep:drain_current", "args": {"count": count, "step": sweep.STEP}}
        jobs.append(Job(name, text, [point]))
    results = run_jobs(jobs, workers=2, cache_path=tmp_path / "runs.sqlite")

    values = sweep.axis(corner.vdd)
    for name, [point] in zip(sweep.DEVICES, results):
        simulated = np.array(point["id"]).reshape(count, count)
        expected = params[name].current(values[:, None], values[None, :], 0.3, 1.0e-6)
        # ngspice stops its Newton iterations within reltol (1e-3) of the current
        assert np.max(np.abs(simulated - expected)) < 1e-3 * expected.max()
        assert expected.max() > 100e-6
