import pytest

from mosizeloop import retention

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
