import numpy as np
import pytest

from lodq import measure, offset
from lodq.spice import DONE, SpiceError, finished_run, read_data

VDD = 0.7


def test_statistic_known_set():
    found = offset.statistics([-0.010, 0.000, 0.010, 0.020])
    assert found["mean"] == pytest.approx(0.005)
    assert found["sigma"] == pytest.approx(np.sqrt(5e-4 / 3))
    assert found["three_sigma"] == pytest.approx(0.005 + 3 * np.sqrt(5e-4 / 3))


def test_statistic_takes_the_magnitude_of_the_mean():
    positive = offset.statistics([0.030, 0.034, 0.038])
    negative = offset.statistics([-0.030, -0.034, -0.038])
    assert negative["mean"] == pytest.approx(-0.034)
    assert negative["three_sigma"] == pytest.approx(positive["three_sigma"])
    assert positive["three_sigma"] == pytest.approx(0.034 + 3 * 0.004)


@pytest.mark.parametrize("values", [[0.01], [], [0.01, float("nan")]])
def test_statistic_refuses_short_or_broken_sets(values):
    with pytest.raises(offset.OffsetError):
        offset.statistics(values)


def threshold_decider(thresholds, calls=None):
    def decide(levels):
        if calls is not None:
            calls.append(dict(levels))
        return {case: level > thresholds[case] for case, level in levels.items()}

    return decide


def test_bisection_finds_both_signs():
    thresholds = {1: 0.0231, 2: -0.0417, 3: 0.0, 4: -0.0992}
    calls = []
    found = offset.bisect(threshold_decider(thresholds, calls), list(thresholds))
    resolution = 2 * offset.SPAN / 2 ** offset.STEPS
    assert resolution <= 0.5e-3
    assert len(calls) == offset.STEPS
    for case, threshold in thresholds.items():
        assert abs(found[case] - threshold) <= resolution / 2


def test_bisection_refuses_an_inverted_decision():
    # an output that falls as the input rises walks the search to a bound
    with pytest.raises(offset.OffsetError):
        offset.bisect(lambda levels: {case: level < 0.03 for case, level in levels.items()}, [1])


def test_bisection_fails_outside_the_bounds():
    with pytest.raises(offset.OffsetError):
        offset.bisect(threshold_decider({1: 0.12}), [1])
    with pytest.raises(offset.OffsetError):
        offset.bisect(threshold_decider({1: -0.15}), [1])


def test_bisection_fails_on_a_missing_decision():
    with pytest.raises(offset.OffsetError):
        offset.bisect(lambda levels: {}, [1, 2])


def test_draw_repeats_and_has_the_stated_sigma():
    first = offset.draw(7)
    assert list(first) == offset.PARAMETERS
    assert len(first) == 16
    assert first == offset.draw(7)
    assert first != offset.draw(8)
    values = np.array([list(offset.draw(seed).values()) for seed in range(1, 2001)])
    assert values.std() == pytest.approx(offset.SIGMA, rel=0.02)
    assert abs(values.mean()) < 0.1e-3
    pairs = values[:, 0::2] - values[:, 1::2]
    assert pairs.std() == pytest.approx(12e-3, rel=0.03)


def waveforms(final):
    time = np.linspace(0, offset.read_times()[-1] + 10e-12, 200)
    q = np.full(time.size, final)
    return time, q, VDD - q


def test_decision_reads_the_last_clock():
    assert offset.decision(*waveforms(VDD), VDD, "high") is True
    assert offset.decision(*waveforms(0.0), VDD, "low") is False


def test_decision_fails_when_unsettled():
    time, q, qb = waveforms(0.0)
    q = q + VDD / 2
    qb = VDD / 2 + 0 * qb
    with pytest.raises(offset.OffsetError):
        offset.decision(time, q, qb, VDD, "stuck")


def test_decision_fails_on_short_or_broken_output():
    time, q, qb = waveforms(VDD)
    with pytest.raises(measure.MeasureError):
        offset.decision(time[:50], q[:50], qb[:50], VDD, "short")
    q[10] = np.nan
    with pytest.raises(measure.MeasureError):
        offset.decision(time, q, qb, VDD, "nan")


def test_garbled_or_missing_data_fails(tmp_path):
    garbled = tmp_path / "garbled.data"
    garbled.write_text("time v(q1) v(qb1)\n0 0.7 0\n1e-12 0.7 zz\n")
    with pytest.raises(SpiceError):
        read_data(garbled, ["v(q1)", "v(qb1)"])
    short = tmp_path / "short.data"
    short.write_text("time v(q1)\n0 0.7\n1e-12 0.7\n")
    with pytest.raises(SpiceError):
        read_data(short, ["v(q1)", "v(qb1)"])
    with pytest.raises(FileNotFoundError):
        read_data(tmp_path / "missing.data", ["v(q1)"])


def test_deck_carries_each_seed_and_its_own_mismatch():
    draws = {1: offset.draw(1), 2: offset.draw(2)}
    body, save = offset.deck({1: 0.0125, 2: -0.05}, draws)
    assert save == ["v(q1)", "v(qb1)", "v(q2)", "v(qb2)"]
    assert "dq1_source 0 dc {vrefdq+0.012500000}" in body
    assert "dq2_source 0 dc {vrefdq-0.050000000}" in body
    assert f"dvt_na_p={draws[2]['dvt_na_p']:.6e}" in body
    assert f"dvt_nin_n={draws[1]['dvt_nin_n']:.6e}" in body
    assert body.count("vdd 0 slicer") == 4
    assert "vddq*(1 + 34/94)/2" in body


def test_unfinished_or_faulty_run_fails(tmp_path):
    data = tmp_path / "step.data"
    data.write_text("time v(q1) v(qb1)\n0 0.7 0\n1e-12 0.7 0\n")
    log = tmp_path / "step.log"
    log.write_text("Circuit: * lodq step\n")
    with pytest.raises(SpiceError):
        finished_run("step", 0, data, log, ["v(q1)", "v(qb1)"], None)
    log.write_text(f"doAnalyses: TRAN:  Timestep too small\n{DONE}\n")
    with pytest.raises(SpiceError):
        finished_run("step", 0, data, log, ["v(q1)", "v(qb1)"], None)
    log.write_text(f"{DONE}\n")
    assert finished_run("step", 0, data, log, ["v(q1)", "v(qb1)"], None)["v(q1)"][0] == pytest.approx(0.7)
