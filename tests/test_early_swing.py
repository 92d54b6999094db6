"""Tests of the early bench's vcm dip, swing and headroom figures"""

import re
import subprocess

import pytest

BENCH = "benches/early.sp"
FIGURES = ("vcm_dip_mv", "vcm_sc_start_v", "vcm_sc_min_v", "vcm_sc_max_v", "v1_min_v", "v1_max_v",
           "v2_min_v", "v2_max_v", "v1_headroom_v", "v2_headroom_v")
SIGNALS = ("vcm", "vcm_sc", "first", "second", "first_low", "first_high", "second_low", "second_high")


def measurement_block():
    """The early bench's lines from the window to the printed figures."""
    text = open(BENCH).read()
    start = text.index("* Measure the conversion's swings, edges 50 to 306")
    last = 'echo "v2_headroom_v = $&v2_headroom_v"\nend\n'
    return text[start:text.index(last) + len(last)]


def deck(waves, stop_us=310):
    """Each signal as a PWL source of (time in us, volts) pairs, read by the bench's block."""
    sources, names = [], []
    for number, name in enumerate(SIGNALS):
        if name not in waves:
            continue
        points = " ".join(f"{time}u {value}" for time, value in waves[name])
        sources.append(f"v{number} n{number} 0 pwl({points})\nr{number} n{number} 0 1k")
        names.append(f"let {name} = v(n{number})")
    return "Swing figures of known waveforms\n" + "\n".join(sources) + f"""
.control
set num_threads=1
tran 100n {stop_us}u 0 100n
{chr(10).join(names)}
{measurement_block()}
.endc
.end
"""


def run(tmp_path, text):
    path = tmp_path / "swing.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, cwd=tmp_path)
    figures = {}
    for name in FIGURES:
        found = re.search(rf"^{name} = (\S+)$", done.stdout, re.M)
        figures[name] = float(found[1]) if found else None
    return figures, done.stdout


def flat(value):
    return [(0, value), (310, value)]


def known_waves(low_side_worse):
    """vcm dips 10 mV in the window and 200 mV before it; the outputs peak once each side."""
    waves = {
        "vcm": [(0, 1.0), (20, 1.0), (40, 1.2), (100, 1.2), (150, 1.19), (200, 1.2), (310, 1.2)],
        "vcm_sc": [(0, 0.5), (10, 0.5), (40, 1.2), (200, 1.05), (250, 1.30), (300, 1.2), (308.8, 1.2), (309.2, 2.0), (310, 2.0)],
        "first": [(0, 1.2), (120, 0.40), (220, 1.80), (310, 1.2)],
        "second": [(0, 1.2), (160, 0.90), (260, 2.95), (310, 1.2)],
        "first_low": flat(0.1),
        "first_high": flat(3.0),
        "second_low": flat(0.1),
        "second_high": flat(3.1),
    }
    if not low_side_worse:
        waves["first"] = [(0, 1.2), (120, 0.40), (220, 2.95), (310, 1.2)]
        waves["second"] = [(0, 1.2), (160, 0.30), (260, 1.80), (310, 1.2)]
    return waves


def test_known_swings(tmp_path):
    print("vcm dips 10 mV in the window and 200 mV before it, vcm_sc peaks outside it")
    figures, log = run(tmp_path, deck(known_waves(low_side_worse=True)))
    print(figures)
    assert figures["vcm_dip_mv"] == pytest.approx(10.0, abs=0.05)
    assert figures["vcm_sc_start_v"] == pytest.approx(1.2 - 0.15 * 12.5 / 160, abs=1e-3)
    assert figures["vcm_sc_min_v"] == pytest.approx(1.05, abs=1e-3)
    assert figures["vcm_sc_max_v"] == pytest.approx(1.30, abs=1e-3)
    assert figures["v1_min_v"] == pytest.approx(0.40, abs=1e-3)
    assert figures["v1_max_v"] == pytest.approx(1.80, abs=1e-3)
    assert figures["v2_min_v"] == pytest.approx(0.90, abs=1e-3)
    assert figures["v2_max_v"] == pytest.approx(2.95, abs=1e-3)


@pytest.mark.parametrize("low_side_worse, first, second", [(True, 0.30, 0.15), (False, 0.05, 0.20)])
def test_headroom_takes_the_closer_rail(tmp_path, low_side_worse, first, second):
    print(f"closer rail of v1 {'low' if low_side_worse else 'high'}, expected {first} V and {second} V")
    figures, _ = run(tmp_path, deck(known_waves(low_side_worse)))
    print(figures)
    assert figures["v1_headroom_v"] == pytest.approx(first, abs=1e-3)
    assert figures["v2_headroom_v"] == pytest.approx(second, abs=1e-3)


def test_headroom_follows_the_saturation_level(tmp_path):
    print("M6's VDSsat rises to 0.25 V where v1 is lowest")
    waves = known_waves(low_side_worse=True)
    waves["first_low"] = [(0, 0.1), (100, 0.1), (120, 0.25), (140, 0.1), (310, 0.1)]
    figures, _ = run(tmp_path, deck(waves))
    assert figures["v1_headroom_v"] == pytest.approx(0.15, abs=1e-3)


def test_short_record_prints_no_figures(tmp_path):
    print("record stops at 200 us, before edge 306")
    figures, log = run(tmp_path, deck(known_waves(low_side_worse=True), stop_us=200))
    assert all(value is None for value in figures.values())
    assert "Error: the record ends" in log


def test_missing_saturation_level_prints_no_headroom(tmp_path):
    print("no level for OTA2's output stage")
    waves = known_waves(low_side_worse=True)
    del waves["second_low"]
    figures, log = run(tmp_path, deck(waves))
    assert figures["v2_headroom_v"] is None
    assert re.search(r"(?i)error", log)
