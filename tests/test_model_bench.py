"""Tests of the model bench's deck assembly"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402


def test_nested_root_includes_are_typed_in(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "inner.spice").write_text("Vinner a 0 1\n")
    (tmp_path / "benches" / "outer.spice").write_text("* outer\n.include $ROOT/benches/inner.spice\nRouter a 0 1k\n")
    text = model.read_part(str(tmp_path), "benches/outer.spice")
    assert "Vinner a 0 1" in text and "Router a 0 1k" in text
    assert ".include" not in text


def test_the_amplify_controls_reach_the_model_decks_whole():
    root = os.path.join(os.path.dirname(__file__), "..")
    text = model.read_part(root, "benches/controls_amplify.spice")
    assert "$ROOT" not in text
    for source in ("Vrun", "Vorst", "Vt0", "Vg4"):
        assert f"\n{source} " in text


def test_a_missing_include_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "outer.spice").write_text(".include $ROOT/benches/none.spice\n")
    with pytest.raises(FileNotFoundError):
        model.read_part(str(tmp_path), "benches/outer.spice")
