# ---------------------------------------------------------------------------
# test_slice_bridge.py  bridge delays of the slice deck and their summary
# ---------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import gen_slice_bench  # noqa: E402
import slice_bridge  # noqa: E402

GOOD = dict(trim_code="5", split_mv="158.4", errors="0", access_ns="1.755", ready_cycles="15")


def test_deck_takes_the_bridge_delays():
    usual = gen_slice_bench.slice_deck()
    slow = gen_slice_bench.slice_deck(bridge_ps=(1000, 1000, 1000))
    assert "rise_delay=50p fall_delay=50p" in usual and "t_rise=100p" in usual and "delay=100p" in usual
    assert "rise_delay=1000p fall_delay=1000p" in slow and "t_rise=1000p t_fall=1000p" in slow
    assert 'calib_cosim.vvp"] delay=1000p' in slow


def test_same_code_passes():
    text, failed = slice_bridge.table({"usual": GOOD, "1ns": dict(GOOD, split_mv="150.0")})
    assert not failed and "same code: yes" in text


def test_other_code_fails_in_either_order():
    for first, second in ((GOOD, dict(GOOD, trim_code="6")), (dict(GOOD, trim_code="6"), GOOD)):
        text, failed = slice_bridge.table({"usual": first, "1ns": second})
        assert failed and "same code: no" in text


def test_untaken_figure_fails():
    text, failed = slice_bridge.table({"usual": GOOD, "1ns": dict(GOOD, errors="not taken (no Q edge)")})
    assert failed
    text, failed = slice_bridge.table({"usual": GOOD, "1ns": {}})
    assert failed and "not printed" in text
