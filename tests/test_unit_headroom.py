"""Tests of the loop bench's headroom print for the PMOS signal units"""

import re
import subprocess

import pytest

BENCH = "benches/loop.inc"
FIGURES = ("unit_threshold_v", "unit_overdrive_v", "p1_headroom_v", "p2_headroom_v",
           "pdac_headroom_v", "pc_headroom_v", "headroom_min_v")
SUPPLY = 3.3


def measurement_block():
    """The loop bench's lines from the headroom comment to the worst unit's print."""
    text = open(BENCH).read()
    start = text.index("* Print each signal unit's headroom")
    last = 'echo "headroom_min_v = $&headroom_min"'
    return text[start:text.index(last) + len(last)]


def stub_deck(vsg_low, vsg_high, vsg_unit, vsd, nets=("p1d", "p2d", "pdd", "pcd")):
    """Fixed node voltages where the bench reads the replica, vgp and each unit's drain."""
    drains = "\n".join(f"v{net} {net} 0 {SUPPLY - value}" for net, value in zip(nets, vsd))
    return f"""Signal-unit headroom from fixed node voltages
.subckt core_drains
{drains}
.ends
xcore core_drains
vvdda vdda 0 {SUPPLY}
vlow unit_low 0 {SUPPLY - vsg_low}
vhigh unit_high 0 {SUPPLY - vsg_high}
vgate vgp 0 {SUPPLY - vsg_unit}
.control
op
{measurement_block()}
.endc
.end
"""


def run(tmp_path, deck):
    path = tmp_path / "headroom.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, cwd=tmp_path)
    figures = {}
    for name in FIGURES:
        found = re.search(rf"^{name} = (\S+)$", done.stdout, re.M)
        try:
            figures[name] = float(found[1]) if found else None
        except ValueError:
            figures[name] = None
    return figures, done.stdout


def test_known_headroom(tmp_path):
    # VT = 2 x 1.2 - 1.7 = 0.7 V, so the units' overdrive is 1.4 - 0.7 = 0.7 V
    print("replica at 1.2 and 1.7 V, units at VSG 1.4 V")
    figures, _ = run(tmp_path, stub_deck(1.2, 1.7, 1.4, (0.9, 0.85, 1.0, 1.1)))
    print(f"read {figures}")
    assert figures["unit_threshold_v"] == pytest.approx(0.7, abs=1e-6)
    assert figures["unit_overdrive_v"] == pytest.approx(0.7, abs=1e-6)
    assert figures["p1_headroom_v"] == pytest.approx(0.2, abs=1e-6)
    assert figures["p2_headroom_v"] == pytest.approx(0.15, abs=1e-6)
    assert figures["pdac_headroom_v"] == pytest.approx(0.3, abs=1e-6)
    assert figures["pc_headroom_v"] == pytest.approx(0.4, abs=1e-6)
    assert figures["headroom_min_v"] == pytest.approx(0.15, abs=1e-6)


def test_unit_in_triode_reads_negative(tmp_path):
    print("P_C with its drain 0.1 V short of the overdrive")
    figures, _ = run(tmp_path, stub_deck(1.2, 1.7, 1.4, (0.9, 0.85, 1.0, 0.6)))
    print(f"read {figures}")
    assert figures["pc_headroom_v"] == pytest.approx(-0.1, abs=1e-6)
    assert figures["headroom_min_v"] == pytest.approx(-0.1, abs=1e-6)


@pytest.mark.parametrize("vsd, worst", [
    ((0.80, 0.95, 1.05, 1.15), 0.10),
    ((1.15, 1.05, 0.95, 0.80), 0.10),
    ((1.05, 0.80, 1.15, 0.95), 0.10),
    ((0.95, 1.15, 0.80, 1.05), 0.10),
])
def test_worst_unit_in_any_place(tmp_path, vsd, worst):
    print(f"unit VSD {vsd}")
    figures, _ = run(tmp_path, stub_deck(1.2, 1.7, 1.4, vsd))
    print(f"read {figures}")
    assert figures["headroom_min_v"] == pytest.approx(worst, abs=1e-6)


def test_missing_drain_prints_no_figure(tmp_path):
    print("core without the P_C drain net")
    deck = stub_deck(1.2, 1.7, 1.4, (0.9, 0.85, 1.0), nets=("p1d", "p2d", "pdd"))
    figures, log = run(tmp_path, deck)
    print(f"read {figures}")
    assert figures["pc_headroom_v"] is None and figures["headroom_min_v"] is None
    assert re.search(r"(?i)error", log)
