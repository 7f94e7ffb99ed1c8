"""Tests of the trim range and step"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import trim_post  # noqa: E402

UNIT = 0.25e-3
BINARY = [UNIT * 2 ** bit for bit in range(6)]


def dac(code, positive=BINARY, negative=BINARY, offset=1e-3, polarity=1, bend=0.0):
    """Input-referred shift of a signed, binary-weighted DAC; bend scales the gain with the magnitude."""
    weights = positive if code >= 0 else negative
    magnitude = sum(weight for bit, weight in enumerate(weights) if abs(code) >> bit & 1)
    magnitude *= 1 + bend * magnitude / 16e-3
    return offset + polarity * (magnitude if code >= 0 else -magnitude)


def table(codes, cm_err=-3e-3, **options):
    return {code: (dac(code, **options), cm_err if code == 0 else 0.0) for code in codes}


def write(path, rows, header="code shift_v cm_err_v"):
    lines = [header] + [f"{code} {shift:.6g} {cm:.6g}" for code, (shift, cm) in rows.items()]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_carry_codes_are_both_ends_of_each_carry():
    assert len(trim_post.CARRY_CODES) == 39
    assert {0, 1, -1, 31, 32, -31, -32, 62, 63, -62, -63, 47, 48} <= set(trim_post.CARRY_CODES)


def test_deck_runs_the_carry_codes():
    deck = open(os.path.join(os.path.dirname(__file__), "..", "benches", "trim.sp")).read()
    line = next(line for line in deck.splitlines() if line.startswith("foreach code "))
    assert [int(code) for code in line.split()[2:]] == trim_post.CARRY_CODES


def test_ideal_dac_known_answer():
    result, largest = trim_post.figures(table(trim_post.CARRY_CODES))
    assert result["range_pos_mv"] == pytest.approx(15.75, abs=1e-9)
    assert result["range_neg_mv"] == pytest.approx(15.75, abs=1e-9)
    assert result["range_mv"] == pytest.approx(15.75, abs=1e-9)
    assert result["step_mv"] == pytest.approx(0.25, abs=1e-9)
    assert result["out_cm_err_mv"] == pytest.approx(3.0, abs=1e-9)


@pytest.mark.parametrize("positive_unit, negative_unit, smaller", [(0.25e-3, 0.2e-3, "neg"), (0.2e-3, 0.25e-3, "pos")])
def test_range_is_the_smaller_sign_in_either_order(positive_unit, negative_unit, smaller):
    positive = [positive_unit * 2 ** bit for bit in range(6)]
    negative = [negative_unit * 2 ** bit for bit in range(6)]
    result, _ = trim_post.figures(table(trim_post.CARRY_CODES, positive=positive, negative=negative))
    assert result["range_mv"] == pytest.approx(63 * 0.2, abs=1e-9)
    assert result[f"range_{smaller}_mv"] == pytest.approx(63 * 0.2, abs=1e-9)


@pytest.mark.parametrize("side", ["positive", "negative"])
def test_largest_step_is_the_carry_with_the_heavy_msb_on_either_side(side):
    heavy = BINARY[:5] + [BINARY[5] + 0.3e-3]
    result, largest = trim_post.figures(table(trim_post.CARRY_CODES, **{side: heavy}))
    assert result["step_mv"] == pytest.approx(0.55, abs=1e-9)
    assert largest == (31 if side == "positive" else -32)


def test_step_through_the_sign():
    result, largest = trim_post.figures(table(trim_post.CARRY_CODES, offset=0.0) | {0: (0.6e-3, 0.0)})
    assert result["step_mv"] == pytest.approx(0.85, abs=1e-9)
    assert largest == -1


def test_swapped_polarity_gives_the_same_magnitudes():
    plain, _ = trim_post.figures(table(trim_post.CARRY_CODES))
    swapped, _ = trim_post.figures(table(trim_post.CARRY_CODES, polarity=-1, cm_err=3e-3))
    assert swapped == pytest.approx(plain)


def test_carry_codes_match_the_full_sweep_on_a_linear_dac():
    positive = [0.26e-3, 0.49e-3, 1.02e-3, 1.97e-3, 4.05e-3, 7.9e-3]
    negative = [0.24e-3, 0.51e-3, 0.98e-3, 2.03e-3, 3.95e-3, 8.3e-3]
    carry, _ = trim_post.figures(table(trim_post.CARRY_CODES, positive=positive, negative=negative))
    sweep, _ = trim_post.figures(table(range(-63, 64), positive=positive, negative=negative))
    assert carry == pytest.approx(sweep, abs=1e-12)
    assert carry["step_mv"] == pytest.approx(0.59, abs=1e-9)


@pytest.mark.parametrize("bend", [0.06, -0.06])
def test_carry_codes_match_the_full_sweep_when_the_gain_bends(bend):
    carry, _ = trim_post.figures(table(trim_post.CARRY_CODES, bend=bend))
    sweep, _ = trim_post.figures(table(range(-63, 64), bend=bend))
    assert carry == pytest.approx(sweep, abs=1e-12)

    # the low carries alone miss the largest step when the gain grows
    shift = {code: dac(code, bend=bend) for code in trim_post.CARRY_CODES if abs(code) <= 32}
    low_step = max(abs(shift[code + 1] - shift[code]) for code in shift if code + 1 in shift) * 1e3
    if bend > 0:
        assert low_step < sweep["step_mv"] - 0.01
    else:
        assert low_step == pytest.approx(sweep["step_mv"], abs=1e-12)


def test_ends_on_one_side_fail():
    rows = table(trim_post.CARRY_CODES)
    rows[-63] = (rows[63][0], 0.0)
    with pytest.raises(trim_post.TrimError, match="opposite"):
        trim_post.figures(rows)


def test_missing_code_fails():
    rows = table(trim_post.CARRY_CODES)
    del rows[32]
    with pytest.raises(trim_post.TrimError, match="missing"):
        trim_post.figures(rows)


def test_file_round_trip(tmp_path):
    path = write(tmp_path / "trim_codes.txt", table(trim_post.CARRY_CODES))
    result, _ = trim_post.figures(trim_post.read_codes(path))
    assert result["step_mv"] == pytest.approx(0.25, abs=1e-6)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("63 ", "63 x", 1),
    lambda text: text + "5 0.001\n",
    lambda text: text + "0 0.001 0\n",
    lambda text: text.replace("code shift_v cm_err_v\n", ""),
    lambda text: text + "7 nan 0\n",
])
def test_garbled_file_fails(tmp_path, damage):
    path = write(tmp_path / "trim_codes.txt", table(trim_post.CARRY_CODES))
    (tmp_path / "trim_codes.txt").write_text(damage((tmp_path / "trim_codes.txt").read_text()))
    with pytest.raises(trim_post.TrimError):
        trim_post.read_codes(path)


def test_missing_or_empty_file_fails_through_main(tmp_path, capsys):
    assert trim_post.main(["trim_post.py", str(tmp_path / "absent.txt")]) == 1
    (tmp_path / "empty.txt").write_text("")
    assert trim_post.main(["trim_post.py", str(tmp_path / "empty.txt")]) == 1
    assert "trim_post:" in capsys.readouterr().err


def test_main_prints_the_figures(tmp_path, capsys):
    path = write(tmp_path / "trim_codes.txt", table(trim_post.CARRY_CODES))
    assert trim_post.main(["trim_post.py", path]) == 0
    printed = capsys.readouterr().out
    for name in ("range_mv", "range_pos_mv", "range_neg_mv", "step_mv", "out_cm_err_mv"):
        assert f"\n{name} = " in "\n" + printed
