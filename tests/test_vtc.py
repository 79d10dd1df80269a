import math
from pathlib import Path

import numpy as np
import pytest

from mosizeloop import vtc

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "mosize.limits.toml"

VDD = 0.35
VM0 = 0.19
K = 60.0


def tanh_curve(inverting=True, points=1401):
    vin = np.linspace(0.0, VDD, points)
    sign = -1.0 if inverting else 1.0
    return vin, VDD / 2 * (1 + sign * np.tanh(K * (vin - VM0)))


def tanh_figures(inverting=True):
    """Closed form: the slope of (VDD/2) tanh(K x) is +-1 where cosh^2(K x) = VDD K / 2."""
    half_width = math.acosh(math.sqrt(VDD * K / 2)) / K
    low_edge, high_edge = VM0 - half_width, VM0 + half_width
    at_zero = VDD / 2 * (1 + (-1 if inverting else 1) * math.tanh(-K * VM0))
    at_vdd = VDD / 2 * (1 + (-1 if inverting else 1) * math.tanh(K * (VDD - VM0)))
    voh, vol = (at_zero, at_vdd) if inverting else (at_vdd, at_zero)
    return {
        "vm_pct": 100 * (VM0 / (VDD / 2) - 1),
        "nmh_pct": 100 * (voh - high_edge) / VDD,
        "nml_pct": 100 * (low_edge - vol) / VDD,
        "gain": (-1 if inverting else 1) * VDD / 2 * K,
    }


# SYNTHETIC CURVES

@pytest.mark.parametrize("inverting", [True, False])
def test_tanh_curve_matches_closed_form(inverting):
    got = vtc.figures(*tanh_curve(inverting), VDD, inverting)
    want = tanh_figures(inverting)
    assert got.vm_pct == pytest.approx(want["vm_pct"], abs=0.02)
    assert got.nmh_pct == pytest.approx(want["nmh_pct"], abs=0.05)
    assert got.nml_pct == pytest.approx(want["nml_pct"], abs=0.05)
    assert got.gain == pytest.approx(want["gain"], rel=0.01)
    # the two margins differ by about 8.6 points here, so a swap cannot pass
    assert abs(want["nmh_pct"] - want["nml_pct"]) > 5


def test_tanh_closed_form_values():
    want = tanh_figures()
    assert want["vm_pct"] == pytest.approx(8.5714, abs=1e-3)
    assert want["nmh_pct"] == pytest.approx(36.933, abs=0.001)
    assert want["nml_pct"] == pytest.approx(45.504, abs=0.001)


def test_buffer_curve_read_as_inverter_fails():
    with pytest.raises(vtc.VtcError):
        vtc.figures(*tanh_curve(inverting=False), VDD, inverting=True)


def test_inverter_curve_read_as_buffer_fails():
    with pytest.raises(vtc.VtcError):
        vtc.figures(*tanh_curve(inverting=True), VDD, inverting=False)


def test_curve_without_unity_slope_fails():
    vin = np.linspace(0.0, VDD, 501)
    with pytest.raises(vtc.VtcError, match="no slope -1"):
        vtc.figures(vin, 0.75 * VDD - 0.5 * vin, VDD)


def test_curve_that_turns_back_fails():
    vin, vout = tanh_curve()
    vout = vout.copy()
    vout[700] += 0.05
    with pytest.raises(vtc.VtcError, match="turns back"):
        vtc.figures(vin, vout, VDD)


def test_curve_missing_half_supply_fails():
    vin = np.linspace(0.0, VDD, 501)
    vout = VDD - 0.2 * VDD * (1 + np.tanh(K * (vin - VM0)))
    with pytest.raises(vtc.VtcError, match="VDD/2"):
        vtc.figures(vin, vout, VDD)


@pytest.mark.parametrize("vin, vout, message", [
    ([], [], "samples"),
    (np.linspace(0, VDD, 100), np.linspace(VDD, 0, 99), "100 samples"),
    (np.linspace(0, VDD, 100), np.where(np.arange(100) == 50, np.nan, np.linspace(VDD, 0, 100)), "NaN"),
    (np.linspace(VDD, 0, 100), np.linspace(0, VDD, 100), "rising"),
    (np.linspace(0, VDD / 2, 100), np.linspace(VDD, 0, 100), "span"),
    (np.ones((10, 2)), np.ones((10, 2)), "one-dimensional"),
    (["a"] * 10, [0.0] * 10, "numeric"),
])
def test_bad_arrays_fail(vin, vout, message):
    with pytest.raises(vtc.VtcError, match=message):
        vtc.figures(vin, vout, VDD)


@pytest.mark.parametrize("supply", [0.0, -0.35, float("nan"), None, True])
def test_bad_supply_fails(supply):
    with pytest.raises(vtc.VtcError, match="supply"):
        vtc.figures(*tanh_curve(), supply)


# WORST OF CONFIGURATIONS

FIRST = vtc.Figures(vm_pct=-12.0, nmh_pct=40.0, nml_pct=30.0, gain=-20.0)
SECOND = vtc.Figures(vm_pct=15.0, nmh_pct=35.0, nml_pct=45.0, gain=-50.0)


@pytest.mark.parametrize("order", [(FIRST, SECOND), (SECOND, FIRST)])
def test_worst_in_both_orders(order):
    got = vtc.worst(order)
    assert got == vtc.Figures(vm_pct=15.0, nmh_pct=35.0, nml_pct=30.0, gain=-20.0)


@pytest.mark.parametrize("order", [(-18.0, 15.0), (15.0, -18.0)])
def test_worst_midpoint_keeps_its_sign(order):
    cases = [vtc.Figures(vm_pct=v, nmh_pct=40.0, nml_pct=40.0, gain=-30.0) for v in order]
    assert vtc.worst(cases).vm_pct == -18.0


def test_worst_of_nothing_fails():
    with pytest.raises(vtc.VtcError):
        vtc.worst([])


def test_worst_of_non_figures_fails():
    with pytest.raises(vtc.VtcError):
        vtc.worst([FIRST, {"vm_pct": 0.0}])


# SPECIFICATION ROWS

@pytest.fixture(scope="module")
def inv_rows():
    return vtc.dc_rows(LIMITS, "inv_1")


def test_rows_and_conditions_read_from_limits(inv_rows):
    rows, conditions = inv_rows
    assert rows == {"vm_pct": (-20, 20), "nmh_pct": (25, None), "nml_pct": (25, None)}
    assert len(conditions) == 12
    assert {c.corner for c in conditions} == {"tt_0p35V_25C", "ss_0p35V_m40C", "tt_1p20V_25C", "ss_0p3325V_m40C"}
    assert {c.temp for c in conditions} == {-40.0, 25.0, 85.0}
    dropped = [c for c in conditions if c.corner == "ss_0p3325V_m40C"]
    assert {(c.vdd, c.vddao) for c in dropped} == {(0.3325, 0.35)}


def test_corner_without_vddao_fails(tmp_path):
    text = LIMITS.read_text().replace("params = {vddao = 1.2}\n", "", 1)
    assert text != LIMITS.read_text()
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(vtc.VtcError, match="tt_1p20V_25C gives no vddao"):
        vtc.dc_rows(path, "inv_1")


GOOD = {"vm_pct": 0.0, "nmh_pct": 40.0, "nml_pct": 40.0}


@pytest.mark.parametrize("figure, value, missed", [
    ("vm_pct", 20.01, True), ("vm_pct", 19.99, False),
    ("vm_pct", -20.01, True), ("vm_pct", -19.99, False),
    ("nmh_pct", 24.99, True), ("nmh_pct", 25.01, False),
    ("nml_pct", 24.99, True), ("nml_pct", 25.01, False),
    ("nml_pct", None, True), ("nmh_pct", float("nan"), True),
])
def test_row_check_just_past_each_limit(inv_rows, figure, value, missed):
    reasons = vtc.misses({**GOOD, figure: value}, inv_rows[0])
    assert bool(reasons) == missed
    if missed:
        assert figure in reasons[0]


@pytest.mark.parametrize("figure, value, missed", [
    ("vm_pct", 15.01, True), ("vm_pct", -14.99, False),
    ("nmh_pct", 29.99, True), ("nml_pct", 30.01, False),
])
def test_row_check_with_margin(inv_rows, figure, value, missed):
    assert bool(vtc.misses({**GOOD, figure: value}, inv_rows[0], margin=5.0)) == missed


def test_rows_of_unknown_cell_fail():
    with pytest.raises(vtc.VtcError, match="no row"):
        vtc.dc_rows(LIMITS, "nocell_1")


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(vtc.VtcError, match="missing"):
        vtc.dc_rows(tmp_path / "absent.toml", "inv_1")


def test_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\nname = ")
    with pytest.raises(vtc.VtcError, match="TOML"):
        vtc.dc_rows(path, "inv_1")
