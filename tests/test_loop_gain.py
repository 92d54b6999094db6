"""Tests of the loop bench's Tian probe and phase-margin reading"""

import cmath
import math
import re
import subprocess

import pytest

BENCH = "benches/loop.inc"
OUTPUT_RESISTANCE = 1e3
LOAD_RESISTANCE = 9e3


def measurement_block():
    """The loop bench's lines from the first injection to the printed figures."""
    text = open(BENCH).read()
    start = text.index("* Inject voltage, then current")
    end = text.index('echo "ugf_khz = $&ugf_k"') + len('echo "ugf_khz = $&ugf_k"')
    return text[start:end]


def two_pole_deck(gain, first_pole_hz, second_pole_hz):
    """A loop with a known return ratio, probed where the bench probes the front end."""
    first_c = 1 / (2 * math.pi * first_pole_hz * 1e3)
    second_c = 1 / (2 * math.pi * second_pole_hz * 1e3)
    return f"""Two-pole loop with a known return ratio
ebuffer in 0 vgn 0 1
rfirst in first 1k
cfirst first 0 {first_c}
efirst first_out 0 first 0 1
rsecond first_out second 1k
csecond second 0 {second_c}
eamplifier drive 0 second 0 {-gain}
rout drive vgn_ota {OUTPUT_RESISTANCE}
rload vgn 0 {LOAD_RESISTANCE}
vinject vgn_ota vgn dc 0 ac 0
iinject 0 vgn_ota dc 0 ac 0
.control
{measurement_block()}
.endc
.end
"""


def expected(gain, first_pole_hz, second_pole_hz):
    """Crossover and phase margin of the return ratio, found by bisection."""
    def ratio(frequency):
        s = 2j * math.pi * frequency
        divider = LOAD_RESISTANCE / (OUTPUT_RESISTANCE + LOAD_RESISTANCE)
        return gain * divider / ((1 + s / (2 * math.pi * first_pole_hz)) * (1 + s / (2 * math.pi * second_pole_hz)))
    low, high = 1e-3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(ratio(middle)) > 1 else (low, middle)
    ugf = math.sqrt(low * high)
    return ugf / 1e3, 180 + math.degrees(cmath.phase(ratio(ugf)))


def run(tmp_path, deck):
    path = tmp_path / "loop.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=tmp_path)
    figures = {}
    for name in ("pm_deg", "ugf_khz"):
        found = re.search(rf"^{name} = (\S+)$", done.stdout, re.M)
        figures[name] = float(found[1]) if found else None
    return figures, done.stdout


@pytest.mark.parametrize("gain, first, second", [(1e3, 100.0, 100e3), (1e3, 100.0, 30e3), (2e3, 100.0, 100e3)])
def test_known_loop(tmp_path, gain, first, second):
    print(f"loop gain {gain:g}, poles {first:g} Hz and {second:g} Hz")
    figures, _ = run(tmp_path, two_pole_deck(gain, first, second))
    ugf_khz, pm_deg = expected(gain, first, second)
    print(f"read {figures}, expected ugf {ugf_khz:.3f} kHz, pm {pm_deg:.2f} deg")
    assert figures["ugf_khz"] == pytest.approx(ugf_khz, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(pm_deg, abs=0.5)


def test_positive_feedback_reads_no_margin(tmp_path):
    print("inverted amplifier, positive feedback")
    figures, _ = run(tmp_path, two_pole_deck(-1e3, 100.0, 100e3))
    _, pm_deg = expected(1e3, 100.0, 100e3)
    assert figures["pm_deg"] is not None
    assert abs(figures["pm_deg"] - pm_deg) > 90


def test_loop_below_unity_prints_no_figures(tmp_path):
    print("loop gain below one at every frequency")
    figures, log = run(tmp_path, two_pole_deck(0.5, 100.0, 100e3))
    assert figures["pm_deg"] is None and figures["ugf_khz"] is None
    assert re.search(r"(?i)error", log)
