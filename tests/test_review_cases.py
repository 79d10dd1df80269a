from pathlib import Path

from mosizeloop import sizing, spice

ROOT = Path(__file__).resolve().parents[1]


def fo3_delays(supply, folder):
    cdl = sizing.render_cdl(ROOT / "cells" / "inv_1" / "inv_1.cdl", sizing.load(ROOT / "cells" / "inv_1" / "sizing.toml"))
    deck = (ROOT / "tests" / "cases" / "fo3_inv_1.sp").read_text()
    deck = deck.replace("{supply}", f"{supply:g}").replace("{half}", f"{supply / 2:g}")
    head = spice.header("ss", supply, -40)
    log = spice.run(spice.with_header(deck, head, spice.subcircuits(cdl)), folder)
    return spice.printed(log, ["tphl_ns", "tplh_ns"])


# The header may drop the switched rail by 5 % of VDDAO. At ss, -40 C every device of the
# domain is below threshold, so both edges slow down, not only the rising one. The
# subthreshold law puts the ratio near exp(17.5 mV / (n kT/q)) times the 0.95 of charge,
# 1.6 to 1.9 for a slope factor n of 1.6 to 1.3 at 20.1 mV of kT/q.
def test_header_drop_slows_the_slow_corner(tmp_path):
    full = fo3_delays(0.35, tmp_path / "full")
    dropped = fo3_delays(0.3325, tmp_path / "dropped")
    ratios = {edge: dropped[edge] / full[edge] for edge in full}
    print(f"fo3 inv_1 at ss_0p35V_m40C: full {full}, dropped {dropped}, ratios {ratios}")
    for edge, ratio in ratios.items():
        assert 1.5 < ratio < 2.3, f"{edge} slowed {ratio:.2f} times"
