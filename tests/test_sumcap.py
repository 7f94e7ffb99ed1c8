"""Tests of the summing-node capacitance"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import sumcap  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, f"sumcap_{name}.spice")) as handle:
        return handle.read()


def test_known_netlist():
    result = sumcap.figures(case("known"))
    assert result["cgp_ff"] == pytest.approx(16.0, abs=1e-9)
    assert result["cgn_ff"] == pytest.approx(15.2, abs=1e-9)
    assert result["mismatch_pct"] == pytest.approx(0.8 / 15.6 * 100, abs=1e-9)


def test_swapped_pair_gives_the_same_mismatch():
    known, swapped = sumcap.figures(case("known")), sumcap.figures(case("swapped"))
    assert swapped["cgp_ff"] == pytest.approx(known["cgn_ff"])
    assert swapped["cgn_ff"] == pytest.approx(known["cgp_ff"])
    assert swapped["mismatch_pct"] == pytest.approx(known["mismatch_pct"])


def test_schematic_is_refused():
    with pytest.raises(sumcap.SumcapError, match="not the extracted"):
        sumcap.figures(case("schematic"))


def test_missing_net_fails():
    with pytest.raises(sumcap.SumcapError, match="net gn"):
        sumcap.figures(case("missing_net"))


def test_net_without_capacitance_to_ground_fails():
    text = "\n".join(line for line in case("known").splitlines() if not line.startswith(("Cw45", "Cw60")))
    with pytest.raises(sumcap.SumcapError, match="no capacitance between gp"):
        sumcap.figures(text)


@pytest.mark.parametrize("text, value", [("1.5f", 1.5e-15), ("2e-15", 2e-15), ("0.3pF", 0.3e-12),
                                         ("4.7MEG", 4.7e6), (".5f", 0.5e-15)])
def test_spice_values(text, value):
    assert sumcap.value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["fifteen", "1.5x", "", "1.5e"])
def test_garbled_value_fails(text):
    with pytest.raises(sumcap.SumcapError):
        sumcap.value(text)


def test_garbled_capacitor_fails():
    with pytest.raises(sumcap.SumcapError):
        sumcap.figures(case("known").replace("Cw45 avss gp 1.525e-14", "Cw45 avss gp one"))
    with pytest.raises(sumcap.SumcapError):
        sumcap.figures(case("known").replace(".ends ftr_amp", "", 1))


def test_cell_missing_or_twice_fails():
    with pytest.raises(sumcap.SumcapError, match="found 0"):
        sumcap.figures(case("known").replace("ftr_amp", "ftr_other"))
    with pytest.raises(sumcap.SumcapError, match="found 2"):
        sumcap.figures(case("known") + case("known"))


def test_mirrored_pairs_known_netlist():
    result, worst = sumcap.mirror_figures(case("mirror_known"))
    expected = {"gp": 10.0, "gn": 10.1, "rip": 0.7, "rin": 0.7, "rip2": 0.75, "rin2": 0.74,
                "rfp": 0.85, "rfn": 0.85, "fp": 4.5, "fn": 4.6, "s1p": 9.0, "s1n": 9.0,
                "vop": 15.0, "von": 15.6, "ripm": 5.6, "rinm": 5.6, "rip2m": 5.5, "rin2m": 5.5,
                "rfp1": 6.0, "rfn1": 6.1, "rfp2": 5.8, "rfn2": 5.8, "rfp3": 5.7, "rfn3": 5.7,
                "zp": 22.3, "zn": 22.3, "zrp": 8.2, "zrn": 8.21}
    for net, value in expected.items():
        assert result[f"c_{net}_avss_ff"] == pytest.approx(value, abs=1e-9), net
    assert result["mismatch_fp_fn_pct"] == pytest.approx(0.1 / 4.55 * 100, abs=1e-9)
    assert result["mismatch_rip2_rin2_pct"] == pytest.approx(0.01 / 0.745 * 100, abs=1e-9)
    assert result["mismatch_rfp_rfn_pct"] == 0.0
    assert result["mismatch_rfp1_rfn1_pct"] == pytest.approx(0.1 / 6.05 * 100, abs=1e-9)
    assert result["mismatch_zp_zn_pct"] == 0.0
    assert result["mismatch_zrp_zrn_pct"] == pytest.approx(0.01 / 8.205 * 100, abs=1e-9)
    assert result["mirror_mismatch_pct"] == pytest.approx(0.6 / 15.3 * 100, abs=1e-9)
    assert worst == "vop/von"


def test_worst_pair_in_either_order():
    known, _ = sumcap.mirror_figures(case("mirror_known"))
    swapped, worst = sumcap.mirror_figures(case("mirror_swapped"))
    assert swapped["c_vop_avss_ff"] == pytest.approx(known["c_von_avss_ff"])
    assert swapped["c_von_avss_ff"] == pytest.approx(known["c_vop_avss_ff"])
    assert swapped["mirror_mismatch_pct"] == pytest.approx(known["mirror_mismatch_pct"])
    assert worst == "vop/von"


def test_worst_pair_first_in_the_list():
    result, worst = sumcap.mirror_figures(case("mirror_first"))
    assert worst == "gp/gn"
    assert result["mirror_mismatch_pct"] == pytest.approx(0.9 / 10.55 * 100, abs=1e-9)
    assert result["mismatch_vop_von_pct"] == pytest.approx(0.1 / 15.55 * 100, abs=1e-9)


def test_mirrored_pair_missing_net_fails():
    with pytest.raises(sumcap.SumcapError, match="net rin2"):
        sumcap.mirror_figures(case("mirror_missing_net"))


def test_mirrored_pair_missing_miller_node_fails():
    text = case("mirror_known").replace("Cw33 avss zrn 8.21f\n", "")
    with pytest.raises(sumcap.SumcapError, match="net zrn"):
        sumcap.mirror_figures(text)


def test_mirrored_pair_garbled_value_fails():
    with pytest.raises(sumcap.SumcapError, match="4.5g5f"):
        sumcap.mirror_figures(case("mirror_garbled"))


def test_mirrored_pair_without_capacitance_to_ground_fails():
    text = case("mirror_known").replace("Cw14 s1p avss 9f", "Cw14 s1p avdd 9f")
    with pytest.raises(sumcap.SumcapError, match="no capacitance between s1p"):
        sumcap.mirror_figures(text)


def test_main_reads_the_signoff_netlist(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", os.path.join(CASES, "sumcap_mirror_known.spice"))
    assert sumcap.main(["sumcap.py"]) == 0
    printed = capsys.readouterr().out
    assert "\nmismatch_pct = 0.9950" in printed
    assert "mirror_mismatch_pct = 3.9216" in printed
    assert "worst mirrored pair: vop/von" in printed


def test_main_fails_without_every_mirrored_pair(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", os.path.join(CASES, "sumcap_known.spice"))
    assert sumcap.main(["sumcap.py"]) == 1
    printed = capsys.readouterr()
    assert "mismatch_pct" not in printed.out
    assert "no capacitance between rip and avss" in printed.err


def test_main_fails_without_a_netlist(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert sumcap.main(["sumcap.py"]) == 1
    assert sumcap.main(["sumcap.py", str(tmp_path / "absent.spice")]) == 1
    printed = capsys.readouterr()
    assert "mismatch_pct" not in printed.out
    assert printed.err.count("sumcap:") == 2
