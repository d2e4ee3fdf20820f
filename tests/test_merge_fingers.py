# ==============================================================================
# test_merge_fingers.py
# Known-answer tests of the finger merge
# ==============================================================================

import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "scripts", "merge_fingers.py")
CASES = os.path.join(os.path.dirname(__file__), "cases", "merge_fingers")
FINGERS = os.path.join(CASES, "fingers.spice")

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import merge_fingers  # noqa: E402


def near(value):
    # values are in farads and metres, far under pytest's default absolute tolerance
    return pytest.approx(value, rel=1e-6, abs=0)


def run(source, output, *options):
    return subprocess.run([sys.executable, SCRIPT, *options, str(source), str(output)],
                          capture_output=True, text=True)


def merged(tmp_path, text, *options):
    source = tmp_path / "case.spice"
    source.write_text(text)
    output = tmp_path / "merged.spice"
    result = run(source, output, *options)
    assert result.returncode == 0, result.stderr
    return output.read_text().splitlines()


def devices(lines):
    """Instance name to (nodes, parameters in SI units) for every MOS line."""
    found = {}
    for line in lines:
        tokens = line.split()
        if tokens and tokens[-1].startswith("pre_layout"):
            params = {}
            for token in tokens[6:]:
                name, _, value = token.partition("=")
                params[name] = merge_fingers.number(value, "test")
            found[tokens[0]] = (tokens[1:5], params)
    return found


def junctions_on_nets(lines):
    """Drain and source area on each net, whatever the pin order."""
    area = {}
    for nodes, params in devices(lines).values():
        copies = params.get("m", 1.0)
        area[nodes[0]] = area.get(nodes[0], 0.0) + copies * params["ad"]
        area[nodes[2]] = area.get(nodes[2], 0.0) + copies * params["as"]
    return area


def expect_failure(result, output, *words):
    assert result.returncode != 0
    assert "error" in result.stderr
    for word in words:
        assert word in result.stderr, result.stderr
    assert not os.path.exists(output)


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_known_answer(tmp_path):
    output = tmp_path / "merged.spice"
    result = run(FINGERS, output)
    assert result.returncode == 0, result.stderr
    with open(os.path.join(CASES, "fingers_expected.spice")) as handle:
        assert output.read_text() == handle.read()
    assert "9 MOS fingers into 6 devices, 5 capacitors into 3, 7.750 fF" in result.stdout


def test_three_fingers_become_one(tmp_path):
    with open(FINGERS) as handle:
        lines = merged(tmp_path, handle.read())
    nodes, params = devices(lines)["X0"]
    assert nodes == ["a", "g", "b", "vss"]
    assert params["w"] == near(3e-6)
    assert params["ng"] == 3
    assert params["l"] == near(0.13e-6)
    assert "X1" not in devices(lines) and "X2" not in devices(lines)


def test_fingers_with_their_own_ng_add_up(tmp_path):
    with open(FINGERS) as handle:
        lines = merged(tmp_path, handle.read())
    _, params = devices(lines)["X3"]
    assert params["w"] == near(3e-6)
    assert params["ng"] == 3


# ------------------------------------------------------------------------------
# Drain and source
# ------------------------------------------------------------------------------

def test_reversed_finger_gives_its_junctions_to_the_other_side(tmp_path):
    with open(FINGERS) as handle:
        lines = merged(tmp_path, handle.read())
    _, params = devices(lines)["X0"]
    assert params["ad"] == near(1.01e-12)
    assert params["as"] == near(0.93e-12)
    assert params["pd"] == near(6.9e-6)
    assert params["ps"] == near(7.1e-6)


@pytest.mark.parametrize("first", ["X0", "X1"])
def test_junctions_stay_on_their_nets_in_either_order(tmp_path, first):
    with open(FINGERS) as handle:
        text = handle.read().splitlines()
    pair = [line for line in text if line.split()[0] in ("X0", "X1", "X2")]
    rest = [line for line in text if line not in pair]
    pair.sort(key=lambda line: line.split()[0] != first)
    lines = merged(tmp_path, "\n".join(rest[:2] + pair + rest[2:]) + "\n")
    merged_device = devices(lines)[first]
    assert merged_device[0][0] == ("a" if first == "X0" else "b")

    drawn = {"a": 0.2e-12 + 0.7e-12 + 0.11e-12, "b": 0.3e-12 + 0.5e-12 + 0.13e-12}
    nodes, params = merged_device
    assert params["ad"] == near(drawn[nodes[0]])
    assert params["as"] == near(drawn[nodes[2]])


@pytest.mark.parametrize("options", [(), ("--multiplier",)])
def test_junction_area_on_each_net_is_kept(tmp_path, options):
    with open(FINGERS) as handle:
        text = handle.read()
    before = junctions_on_nets(text.splitlines())
    after = junctions_on_nets(merged(tmp_path, text, *options))
    assert after.keys() == before.keys()
    for net, area in before.items():
        assert after[net] == near(area)


# ------------------------------------------------------------------------------
# Copies in place of fingers
# ------------------------------------------------------------------------------

def test_multiplier_known_answer(tmp_path):
    output = tmp_path / "merged.spice"
    result = run(FINGERS, output, "--multiplier")
    assert result.returncode == 0, result.stderr
    with open(os.path.join(CASES, "fingers_multiplier_expected.spice")) as handle:
        assert output.read_text() == handle.read()


def test_multiplier_keeps_one_finger_and_shares_its_junctions(tmp_path):
    with open(FINGERS) as handle:
        lines = merged(tmp_path, handle.read(), "--multiplier")
    found = devices(lines)
    nodes, params = found["X0"]
    assert params["w"] == near(1e-6)
    assert params["m"] == 3
    assert "ng" not in params
    assert params["ad"] == near(1.01e-12 / 3)
    assert params["as"] == near(0.93e-12 / 3)
    assert params["pd"] == near(6.9e-6 / 3)
    assert "X7" in found and "m" not in found["X3"][1]


def test_multiplier_weights_junctions_by_copies(tmp_path):
    lines = merged(tmp_path, "\n".join([
        ".subckt pair a b g vss",
        "X0 a g b vss sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.13u m=2 pre_layout=0",
        "X1 b g a vss sg13_lv_nmos ad=0.9p pd=5u as=0.6p ps=4u w=1u l=0.13u pre_layout=0",
        ".ends pair",
    ]) + "\n", "--multiplier")
    _, params = devices(lines)["X0"]
    assert params["m"] == 3
    assert params["ad"] == near((2 * 0.3e-12 + 0.6e-12) / 3)
    assert params["as"] == near((2 * 0.3e-12 + 0.9e-12) / 3)
    assert params["pd"] == near((2 * 2e-6 + 4e-6) / 3)


# ------------------------------------------------------------------------------
# Kept apart
# ------------------------------------------------------------------------------

def test_other_l_gate_model_pair_and_finger_width_stay_apart(tmp_path):
    with open(FINGERS) as handle:
        lines = merged(tmp_path, handle.read())
    found = devices(lines)
    assert sorted(found) == ["X0", "X3", "X4", "X5", "X6", "X8"]
    assert found["X3"][1]["l"] == near(0.5e-6)
    assert found["X8"][1]["w"] == near(2e-6)


def test_resistors_ports_and_nets_are_copied(tmp_path):
    with open(FINGERS) as handle:
        text = handle.read().splitlines()
    lines = merged(tmp_path, "\n".join(text) + "\n")
    for line in text:
        if line.split()[0] in (".subckt", ".ends", "X9", "X10", "Rfloat0"):
            assert line in lines


# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

def test_parallel_capacitors_add_in_either_order(tmp_path):
    with open(FINGERS) as handle:
        lines = merged(tmp_path, handle.read())
    capacitors = {line.split()[0]: line.split() for line in lines if line.startswith("C")}
    assert sorted(capacitors) == ["C0", "C2", "C4"]
    assert float(capacitors["C0"][3]) == near(3.5e-15)
    assert float(capacitors["C2"][3]) == near(4e-15)


def test_no_capacitance_is_lost(tmp_path):
    with open(FINGERS) as handle:
        text = handle.read()
    lines = merged(tmp_path, text)

    def total(rows):
        return sum(merge_fingers.number(row.split()[3], "test") for row in rows
                   if row.startswith("C"))

    assert total(lines) == near(total(text.splitlines()))
    assert total(lines) == near(7.75e-15)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_garbled_line_fails(tmp_path):
    output = tmp_path / "merged.spice"
    expect_failure(run(os.path.join(CASES, "garbled.spice"), output), output,
                   "garbled.spice:5")


def test_missing_file_fails(tmp_path):
    output = tmp_path / "merged.spice"
    expect_failure(run(tmp_path / "none.spice", output), output, "no netlist")


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_file_fails(tmp_path, text):
    source = tmp_path / "empty.spice"
    source.write_text(text)
    output = tmp_path / "merged.spice"
    expect_failure(run(source, output), output, "empty")


@pytest.mark.parametrize("line, words", [
    ("L1 a b 1n", "unknown element L1"),
    ("X11 a g b vss nfet w=1u l=1u", "unknown element model nfet"),
    ("C9 a b 1x", "not a number"),
    ("C9 a b", "cannot parse capacitor"),
    ("X11 a g b vss sg13_lv_nmos w=1u l=0.13u", "without as"),
    ("X11 a g b sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u", "4 nodes"),
    (".include other.spice", "unexpected control line"),
])
def test_unknown_or_broken_element_fails(tmp_path, line, words):
    with open(FINGERS) as handle:
        text = handle.read().replace(".ends", line + "\n.ends")
    source = tmp_path / "case.spice"
    source.write_text(text)
    output = tmp_path / "merged.spice"
    expect_failure(run(source, output), output, words)
