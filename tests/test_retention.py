import os
import subprocess
import sys
from pathlib import Path

import pytest

from mosizeloop import retention

ROOT = Path(__file__).resolve().parents[1]

SUPPLY = 0.35


def good_values():
    """A run where the saved flop keeps both values and the control restores 1 both times."""
    values = {"supply": SUPPLY}
    for domain in retention.DOMAINS:
        for value in retention.VALUES:
            high, low = SUPPLY, 0.0
            values[f"{domain}_{value}_loaded"] = high if value else low
            values[f"{domain}_{value}_flipped"] = low if value else high
            values[f"{domain}_{value}_restored"] = high if value or domain == "control" else low
            values[f"{domain}_{value}_vdd_end"] = 1e-6
    return values


def log_of(values):
    return "\n".join(f"{name:20s}=  {value:.6e}" for name, value in values.items()) + "\n"


def figures(values):
    return retention.figures(retention.read(log_of(values)))


# FIGURES

def test_good_run_holds_and_control_loses():
    result = figures(good_values())
    assert result["held"] == 1 and result["held_1"] == 1 and result["held_0"] == 1
    assert result["control_lost"] == 1
    assert result["vdd_sleep_pct"] == pytest.approx(100 * 1e-6 / SUPPLY)


def test_restored_level_just_past_the_rail_share_is_not_held():
    values = good_values()
    values["save_1_restored"] = (1 - retention.LEVEL_SHARE) * SUPPLY * 0.999
    assert figures(values)["held"] == 0
    values["save_1_restored"] = (1 - retention.LEVEL_SHARE) * SUPPLY * 1.001
    assert figures(values)["held"] == 1
    values["save_0_restored"] = retention.LEVEL_SHARE * SUPPLY * 1.001
    assert figures(values)["held"] == 0


@pytest.mark.parametrize("lost", [1, 0])
def test_either_lost_value_fails_held(lost):
    values = good_values()
    values[f"save_{lost}_restored"] = values[f"save_{lost}_flipped"]
    result = figures(values)
    assert result["held"] == 0
    assert result[f"held_{lost}"] == 0 and result[f"held_{1 - lost}"] == 1


@pytest.mark.parametrize("step", ["loaded", "flipped"])
def test_a_value_that_never_went_in_is_not_held(step):
    values = good_values()
    values[f"save_1_{step}"] = SUPPLY / 2
    assert figures(values)["held"] == 0


def test_control_that_keeps_both_values_has_lost_nothing():
    values = good_values()
    values["control_0_restored"] = 0.0
    assert figures(values)["control_lost"] == 0


@pytest.mark.parametrize("lost", [1, 0])
def test_control_losing_either_value_counts(lost):
    values = good_values()
    for value in retention.VALUES:
        values[f"control_{value}_restored"] = values[f"control_{value}_loaded"]
    values[f"control_{lost}_restored"] = values[f"control_{lost}_flipped"]
    assert figures(values)["control_lost"] == 1


def test_control_whose_complement_never_went_in_proves_nothing():
    values = good_values()
    values["control_1_flipped"] = SUPPLY
    assert figures(values)["control_lost"] == 0


@pytest.mark.parametrize("worst", ["save_1_vdd_end", "save_0_vdd_end", "control_1_vdd_end", "control_0_vdd_end"])
def test_sleep_collapse_takes_the_highest_vdd(worst):
    values = good_values()
    values[worst] = 0.04
    assert figures(values)["vdd_sleep_pct"] == pytest.approx(100 * 0.04 / SUPPLY)


def test_sleep_collapse_just_past_its_limit():
    values = good_values()
    values["save_0_vdd_end"] = 0.1001 * SUPPLY
    assert figures(values)["vdd_sleep_pct"] > 10


# INPUTS

def test_missing_value_fails():
    values = good_values()
    del values["control_0_restored"]
    with pytest.raises(retention.RetentionError, match="control_0_restored"):
        retention.read(log_of(values))


def test_garbled_value_fails():
    log = log_of(good_values()).replace("save_1_restored     =  3.500000e-01", "save_1_restored = failed")
    with pytest.raises(retention.RetentionError, match="not a number"):
        retention.read(log)


def test_value_printed_twice_fails():
    log = log_of(good_values())
    with pytest.raises(retention.RetentionError, match="twice"):
        retention.read(log + "save_1_loaded = 0\n")


def test_zero_supply_fails():
    values = good_values()
    values["supply"] = 0.0
    with pytest.raises(retention.RetentionError, match="supply"):
        retention.read(log_of(values))


def test_main_prints_figures_and_fails_on_a_missing_log(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(log_of(good_values()))
    assert retention.main([str(log)]) == 0
    assert "held = 1" in capsys.readouterr().out
    assert retention.main([str(tmp_path / "absent.log")]) == 1
    log.write_text("ngspice crashed\n")
    assert retention.main([str(log)]) == 1


# COMMAND LINE

def test_help_prints_usage_and_succeeds(tmp_path):
    # run from an empty folder, so that no stray module beside the caller shadows the standard library
    env = {**os.environ, "PYTHONPATH": str(ROOT)}
    env.pop("SIGNOFF_DIR", None)
    done = subprocess.run([sys.executable, "-m", "mosizeloop.retention", "--help"], cwd=tmp_path, env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0
    assert done.stdout.startswith("usage: python3 -m mosizeloop.retention")
    assert done.stderr == ""


@pytest.mark.parametrize("argv", [["--bogus"], ["a.log", "b.log"]])
def test_unknown_argument_fails_with_one_line(argv, capsys):
    with pytest.raises(SystemExit) as stop:
        retention.main(argv)
    assert stop.value.code == 2
    out, err = capsys.readouterr()
    assert out == ""
    assert len(err.splitlines()) == 1 and err.startswith("retention: ") and "usage:" in err


def test_missing_log_fails(tmp_path, capsys):
    assert retention.main([str(tmp_path / "absent.log")]) == 1
    assert capsys.readouterr().err == f"retention: log missing: {tmp_path / 'absent.log'}\n"


def test_without_argument_reads_the_signoff_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert retention.main([]) == 1
    assert "run.log" in capsys.readouterr().err
    (tmp_path / "run.log").write_text(log_of(good_values()))
    assert retention.main([]) == 0
    assert "held = 1" in capsys.readouterr().out


def test_without_argument_or_signoff_fails_with_one_line(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert retention.main([]) == 2
    assert len(capsys.readouterr().err.splitlines()) == 1
