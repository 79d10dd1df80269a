import re
from pathlib import Path

import pytest

from mosizeloop import spice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "wake_tiehl.sp"
VDD = 0.35
# VDD ramps from 10 us to 11 us, so it crosses 95 % at 10.95 us
VDD_UP_US = 10.95
STEP_US = 0.2


def settle_us(tmp_path, high, low):
    """The bench's figure with the tie cell and its loads replaced by sources of known waveforms."""
    text = DECK.read_text()
    loads = re.search(r"^\* TIE CELL AND ITS LOADS\n.*?(?=^\* SETTLING)", text, re.M | re.S)
    assert loads, "the bench has no section of the tie cell and its loads"
    sources = f"Vhi l_hi 0 pwl({high})\nVlo l_lo 0 pwl({low})\n\n"
    title, rest = text[:loads.start()].split("\n", 1)
    deck = f"{title}\n.param vdd={VDD} vddao={VDD}\n{rest}{sources}{text[loads.end():]}"
    log = spice.run(deck, tmp_path / "run")
    printed = re.search(r"^settle_us = (\S+)$", log, re.M)
    assert printed, log[-500:]
    assert not printed.group(1).startswith("-")
    return float(printed.group(1))


def crossing(start_us, end_us, begin, finish, level):
    """Time in us at which a straight ramp from begin to finish passes level."""
    return start_us + (end_us - start_us) * (level - begin) / (finish - begin)


@pytest.mark.parametrize("late", ["high", "low"])
def test_figure_runs_to_the_later_output_in_either_order(tmp_path, late):
    early = "0 0 10u 0 100u 0.35 4m 0.35" if late == "low" else "0 0.2 10u 0.2 100u 0 4m 0"
    if late == "high":
        high, low, expected = "0 0 299u 0 301u 0.35 4m 0.35", early, crossing(299, 301, 0, VDD, 0.9 * VDD)
    else:
        high, low, expected = early, "0 0.2 299u 0.2 301u 0 4m 0", crossing(299, 301, 0.2, 0, 0.1 * VDD)
    assert settle_us(tmp_path, high, low) == pytest.approx(expected - VDD_UP_US, abs=STEP_US)


def test_an_output_that_leaves_its_band_again_counts_from_its_return(tmp_path):
    high = "0 0 20u 0 21u 0.35 4m 0.35"
    low = "0 0 500u 0 501u 0.1 509u 0.1 510u 0 4m 0"
    expected = crossing(509, 510, 0.1, 0, 0.1 * VDD)
    assert settle_us(tmp_path, high, low) == pytest.approx(expected - VDD_UP_US, abs=STEP_US)


def test_an_output_that_never_settles_gives_the_whole_run(tmp_path):
    assert settle_us(tmp_path, "0 0 20u 0 21u 0.175 4m 0.175", "0 0 4m 0") == pytest.approx(4000 - VDD_UP_US,
                                                                                             abs=STEP_US)


def test_outputs_in_band_before_vdd_is_up_give_zero(tmp_path):
    assert settle_us(tmp_path, "0 0 10u 0 10.5u 0.35 4m 0.35", "0 0 4m 0") == 0
