import shutil
import subprocess

import pytest

from lodq import vref_dac
from lodq.vref_dac import BenchError

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

SLOT = 2e-9
SETTLE = 4e-9
RIPPLE = 2e-9
TOP = 0.75


def rows():
    """The bench's Gray order of codes in short slots."""
    found = [(127, 0.0, SETTLE)]
    for n in range(1, 128):
        start = found[-1][2]
        found.append((127 - vref_dac.gray(n), start, start + SLOT))
    return found


def staircase(levels):
    """A PWL source that holds each code's level over its slot."""
    points = []
    for code, start, end in rows():
        points += [f"{start + 10e-12:.6e} {levels[code]:.6f}", f"{end - 10e-12:.6e} {levels[code]:.6f}"]
    return "vvref vref 0 pwl(" + " ".join(points) + ")"


def run(tmp_path, sources):
    order = rows()
    deck = ["* staircase known answer", *sources, f"vtop top 0 dc {TOP}", f".tran 10p {order[-1][2]:.6e}",
            ".control", "run", *vref_dac.measures(order, SETTLE, RIPPLE), ".endc", ".end", ""]
    path = tmp_path / "staircase.sp"
    path.write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return done.stdout + done.stderr


def measured(tmp_path, levels):
    log = run(tmp_path, [staircase(levels)])
    assert vref_dac.verdict(log) == "ok"
    return vref_dac.figures(log, vref_dac.LEVEL_FIGURES)


def even(step=3e-3, bottom=0.30):
    return [bottom + step * code for code in range(128)]


def test_an_even_staircase_gives_its_step(tmp_path):
    values = measured(tmp_path, even())
    assert values["step_mv"] == pytest.approx(3.0, abs=0.01)
    assert values["step_full_mv"] == pytest.approx(3.0, abs=0.01)
    assert values["bottom_v"] == pytest.approx(0.30, abs=1e-5)
    assert values["top_v"] == pytest.approx(0.30 + 127 * 3e-3, abs=1e-5)
    assert values["boost_top_v"] == pytest.approx(TOP, abs=1e-6)
    assert values["reversals"] == 0


def test_a_doubled_step_is_seen(tmp_path):
    values = measured(tmp_path, even(step=6e-3, bottom=0.1))
    assert values["step_mv"] == pytest.approx(6.0, abs=0.01)


def test_reversals_just_inside_each_end_are_counted(tmp_path):
    levels = even()
    low = next(code for code in range(128) if levels[code] >= 0.42)
    high = next(code for code in range(128) if levels[code] > 0.67) - 1

    # one step down from just above 0.42 to below it, and one from above 0.67 to just below it
    levels[low + 1] = 0.4195
    levels[low] = 0.4205
    levels[high] = 0.6705
    levels[high + 1] = 0.6695
    assert levels[low - 1] < levels[low] and levels[high + 1] < levels[high + 2]
    values = measured(tmp_path, levels)
    assert values["reversals"] == 2


def test_reversals_outside_the_range_are_not_counted(tmp_path):
    levels = even()
    levels[10], levels[11] = levels[11], levels[10]
    levels[125], levels[126] = levels[126], levels[125]
    assert levels[11] < 0.42 and levels[125] > 0.67
    values = measured(tmp_path, levels)
    assert values["reversals"] == 0
    assert values["step_mv"] == pytest.approx(3.0, abs=0.01)
    assert values["step_full_mv"] == pytest.approx(6.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(4.5e-3, 3.9e-3), (3.9e-3, 4.5e-3)])
def test_the_largest_step_is_picked_in_either_order(tmp_path, first, second):
    steps = [3e-3] * 127
    steps[60], steps[90] = first, second
    levels = [0.30]
    for size in steps:
        levels.append(levels[-1] + size)
    assert 0.42 < levels[60] < levels[91] < 0.67
    values = measured(tmp_path, levels)
    assert values["step_mv"] == pytest.approx(4.5, abs=0.01)
    assert values["reversals"] == 0


def test_a_step_across_an_end_counts_over_the_range(tmp_path):
    levels = even()
    low = next(code for code in range(128) if levels[code] >= 0.42)
    levels = levels[:low] + [level + 2e-3 for level in levels[low:]]
    assert levels[low - 1] < 0.42 < levels[low]
    values = measured(tmp_path, levels)
    assert values["step_mv"] == pytest.approx(5.0, abs=0.01)


def test_a_missing_input_fails(tmp_path):
    log = run(tmp_path, [])
    assert vref_dac.verdict(log) == "failed"
    with pytest.raises(BenchError):
        vref_dac.figures(log, vref_dac.LEVEL_FIGURES)


def test_the_rating_finds_the_worst_pair_and_junction(tmp_path):
    rated = [("xa.n1", "n", {"d": "a", "g": "b", "s": "0", "b": "0"}),
             ("xa.p1", "p", {"d": "c", "g": "a", "s": "b", "b": "b"})]
    lines, labels = vref_dac.rating(rated)
    sources = ["va a 0 pwl(0 0 1n 0.5 2n 0.2)", "vb b 0 pwl(0 0.1 1n 0.3 2n 0.7)", "vc c 0 pwl(0 0 1n 0.75 2n 0.1)"]
    deck = ["* rating known answer", *sources, ".tran 10p 2n", ".control", "run", *lines, ".endc", ".end", ""]
    (tmp_path / "rating.sp").write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", "rating.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    values = vref_dac.figures(log, vref_dac.RATING_FIGURES)

    # n1 sees b at 0.7 V against ground at 2 ns, and p1's drain c lies 0.45 V above its body b at 1 ns
    assert values["rating_pair_v"] == pytest.approx(0.7, abs=1e-3)
    assert values["rating_forward_v"] == pytest.approx(0.45, abs=1e-3)
    pair, junction = vref_dac.worst_labels(log, labels)
    assert pair.startswith("xa.n1") and junction == "xa.p1 d-b"
