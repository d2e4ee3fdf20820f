# ==============================================================================
# test_coupling.py
# Known-answer tests of the load coupling check
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import coupling  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "coupling")
FF = 1e-15


def case(name):
    return os.path.join(CASES, name)


@pytest.fixture(scope="module")
def known():
    return coupling.read_netlist(case("known.spice"))


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, farads", [
    ("1.5f", 1.5e-15), ("2e-16", 2e-16), ("0.0003p", 3e-16), ("3F", 3e-15),
    (".5f", 0.5e-15), ("1meg", 1e6), ("4", 4.0),
])
def test_value(text, farads):
    assert coupling.parse_value(text) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["1.6.0f", "f", "1x", "", "1.5ff", "fF"])
def test_value_garbled(text):
    with pytest.raises(ValueError):
        coupling.parse_value(text)


# ------------------------------------------------------------------------------
# Sums
# ------------------------------------------------------------------------------

def test_pair_sums_both_orders(known):
    pairs, _ = known
    assert coupling.coupling(pairs, "x1_xp", "x1_yp") == pytest.approx(0.5 * FF)
    assert coupling.coupling(pairs, "x1_yp", "x1_xp") == pytest.approx(0.5 * FF)
    assert coupling.coupling(pairs, "x1_xlp_s2", "x1_yp") == pytest.approx(0.4 * FF)
    assert coupling.coupling(pairs, "x1_xp", "x1_xlp_s2") == pytest.approx(0.05 * FF)
    assert coupling.coupling(pairs, "x2_xln_s2", "x2_yn") == pytest.approx(1.9 * FF)


def test_no_capacitor_is_zero(known):
    pairs, _ = known
    assert coupling.coupling(pairs, "x1_xp", "x2_yp") == 0.0


def test_totals(known):
    pairs, _ = known
    assert coupling.total(pairs, "x1_xp") == pytest.approx(10.55 * FF)
    assert coupling.total(pairs, "x2_yn") == pytest.approx((8 + 0.8 + 1.9) * FF)
    assert coupling.total(pairs, "p1") == pytest.approx(31.5 * FF)
    assert coupling.total(pairs, "n4") == pytest.approx(37 * FF)


def test_load_table_names_each_load(known):
    rows = coupling.load_table(*known)
    assert [row["load"] for row in rows] == ["x1 p", "x1 n", "x2 p", "x2 n", "x3 p", "x3 n", "x4 p", "x4 n"]
    row = rows[3]
    assert row["nets"] == {"x": "x2_xn", "y": "x2_yn", "s2": "x2_xln_s2"}
    assert row["coupling"][("x", "y")] == pytest.approx(0.8)
    assert row["coupling"][("s2", "y")] == pytest.approx(1.9)
    assert row["coupling"][("x", "s2")] == pytest.approx(0.08)


def test_worst_either_order():
    low = {"load": "a", "coupling": {("x", "y"): 0.4, ("s2", "y"): 1.1}}
    high = {"load": "b", "coupling": {("x", "y"): 1.7, ("s2", "y"): 0.2}}
    for rows in ([low, high], [high, low]):
        row, pair, value = coupling.worst(rows)
        assert (row["load"], pair, value) == ("b", ("x", "y"), 1.7)


# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

def test_known_passes(capsys):
    assert coupling.main([case("known.spice")]) == 0
    out = capsys.readouterr().out
    assert "worst: x2_xln_s2 to x2_yn, 1.90 fF" in out
    assert "p1        31.5" in out
    assert out.rstrip().endswith("PASS")


def test_lower_limit_fails(capsys):
    assert coupling.main([case("known.spice"), "--limit", "1.5"]) == 1
    out = capsys.readouterr().out
    assert "over the limit: x2_xln_s2 to x2_yn, 1.90 fF" in out
    assert out.count("over the limit") == 1


def test_at_limit_fails(capsys):
    assert coupling.main([case("over.spice")]) == 1
    out = capsys.readouterr().out
    assert "over the limit: x3_xn to x3_xln_s2, 2.00 fF" in out
    assert out.rstrip().endswith("FAIL")


def test_missing_net_fails(capsys):
    assert coupling.main([case("missing.spice")]) == 2
    assert "x4_xln_s2" in capsys.readouterr().err


def test_garbled_value_fails(capsys):
    assert coupling.main([case("garbled.spice")]) == 2
    assert "garbled.spice:31" in capsys.readouterr().err


def test_missing_file_fails(capsys, tmp_path):
    assert coupling.main([str(tmp_path / "none.spice")]) == 2
    assert "no netlist" in capsys.readouterr().err


def test_short_capacitor_line_fails(tmp_path):
    path = tmp_path / "short.spice"
    path.write_text("C1 x1_xp 1f\n")
    with pytest.raises(coupling.NetlistError):
        coupling.read_netlist(str(path))


def test_multiplier_is_refused(tmp_path):
    path = tmp_path / "multiplier.spice"
    path.write_text("C1 x1_xp x1_yp 1f m=2\n")
    with pytest.raises(coupling.NetlistError):
        coupling.read_netlist(str(path))
