import numpy as np
import pytest

from lodq import gate, gate_count, measure
from tests.test_gate import leg_netlist, square

VDD = 0.7
STEP = 1e-12
UI = gate.UI
PAD_DELAY = 300e-12
DELAY = 450e-12
GATE_DELAY = 20e-12


def chain_data(name, extra_strobe=(), idle_high=False):
    """Waveforms of a chain that passes both bursts of the read and nothing else."""
    time = np.arange(0.0, gate_count.STOP, STEP)
    rises, falls = [], []
    for burst in range(gate.BURSTS):
        launch = gate_count.READ + burst * gate.WORD
        rises += [launch + PAD_DELAY + 2 * index * UI for index in range(8)]
        falls += [launch + PAD_DELAY + (2 * index + 1) * UI for index in range(8)]
    pad = square(time, rises, falls, 0.9) - 0.45
    delayed = square(time, [at + DELAY for at in rises], [at + DELAY for at in falls])
    if idle_high:
        delayed = np.where(time < rises[0] + DELAY - 2 * UI, VDD, delayed)
    out_rises = [at + DELAY + GATE_DELAY for at in rises] + list(extra_strobe)
    out_falls = [at + DELAY + GATE_DELAY for at in falls] + [at + 30e-12 for at in extra_strobe]
    strobe = square(time, out_rises, out_falls)
    strobe_b = VDD - square(time, [at + DELAY + GATE_DELAY for at in rises],
                            [at + DELAY + GATE_DELAY for at in falls])
    toggles = sorted(at + 60e-12 for at in out_rises[::2])
    data = {"time": time, "v(dqs_t)": pad / 2 + 0.5, "v(dqs_c)": 0.5 - pad / 2,
            f"v(dly_{name})": delayed, f"v(strobe_{name})": strobe, f"v(strobe_b_{name})": strobe_b,
            f"v(xdes_even_{name}.div_a)": square(time, toggles[0::2], toggles[1::2]),
            f"v(xdes_even_{name}.div_b)": np.zeros_like(time)}
    return data


# the arrival that these waveforms give: pad delay, path delay and half of a 10 ps edge
ARRIVAL = PAD_DELAY + DELAY + 5e-12


def bench_data(extra_strobe=()):
    data = {}
    for name in gate_count.FALLS:
        data.update(chain_data(name, extra_strobe if name == "late" else (), name != "low"))
    return data


def test_falls_in_order_and_an_impossible_arrival_fails():
    falls = gate_count.falls(700e-12)
    assert falls["early"] < falls["middle"] < falls["late"]
    assert falls["late"] - falls["early"] == pytest.approx(15 * UI - 100e-12)
    assert falls["early"] == pytest.approx(gate_count.JUDGED + 740e-12)
    with pytest.raises(gate_count.CountError):
        gate_count.falls(-10e-12)
    with pytest.raises(gate_count.CountError):
        gate_count.falls(2.5e-9)


def test_arrival_known_answer():
    data = chain_data("probe")
    assert gate_count.arrival(data, VDD) == pytest.approx(ARRIVAL, abs=1e-12)


def test_arrival_of_a_short_run_fails():
    data = chain_data("probe")
    keep = data["time"] < gate_count.JUDGED + 300e-12
    data = {name: value[keep] for name, value in data.items()}
    with pytest.raises(measure.MeasureError):
        gate_count.arrival(data, VDD)


def test_placement_known_answer_and_misses():
    first = 4e-9
    spans = [(first - gate.WORD - UI / 4, first - UI / 4), (first - UI / 4, first + gate.WORD - UI / 4)]
    after, ahead = gate_count.placement("early", first + 40e-12, spans)
    assert after == pytest.approx(40e-12)
    assert ahead == pytest.approx(15 * UI - 40e-12)
    gate_count.placement("late", first + 15 * UI - 60e-12, spans)
    with pytest.raises(gate_count.CountError):
        gate_count.placement("early", first - 10e-12, spans)
    with pytest.raises(gate_count.CountError):
        gate_count.placement("late", first + 15 * UI + 10e-12, spans)
    with pytest.raises(gate_count.CountError):
        gate_count.placement("late", first + 40e-12, spans)
    with pytest.raises(gate_count.CountError):
        gate_count.placement("early", first + 15 * UI - 60e-12, spans)


def test_judge_clean_chains():
    figures = gate_count.judge(bench_data(), VDD, gate_count.falls(ARRIVAL))
    for name in gate_count.FALLS:
        assert figures[f"{name}_closed_edges"] == 0
        assert figures[f"{name}_closed_steps"] == 0
        assert figures[f"{name}_burst_edges_min"] == 16
        assert figures[f"{name}_burst_edges_max"] == 16
    assert figures["idle_polarities"] == 2
    assert figures["early_idle_high"] == 1
    assert figures["low_idle_high"] == 0
    assert figures["early_fall_after_first_ps"] == pytest.approx(40, abs=1)
    assert figures["late_fall_before_last_ps"] == pytest.approx(60, abs=1)


def test_judge_counts_an_edge_after_the_burst():
    late = gate_count.READ + gate.BURSTS * gate.WORD + 1.2e-9
    figures = gate_count.judge(bench_data(extra_strobe=[late]), VDD, gate_count.falls(ARRIVAL))
    assert figures["late_closed_edges"] == 1
    assert figures["early_closed_edges"] == 0


def test_judge_missing_vector_fails():
    data = bench_data()
    del data["v(dly_middle)"]
    with pytest.raises(KeyError):
        gate_count.judge(data, VDD, gate_count.falls(ARRIVAL))


def test_judge_flat_strobe_fails():
    data = bench_data()
    data["v(dly_early)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        gate_count.judge(data, VDD, gate_count.falls(ARRIVAL))


def test_deck_has_four_chains_and_no_write():
    body, save = gate_count.deck(0.7, 0.7, {"pu": 2, "pd": 1, "dly": 60}, leg_netlist(), gate_count.falls(700e-12))
    lines = body.split("\n")
    gates = [line for line in lines if line.startswith("xgate_")]
    assert len(gates) == 4
    assert all(" rst_b " in line for line in gates)
    assert not [line for line in lines if line.startswith("xdrv_") and " wr_en " not in line]
    assert "v(gate_en_late)" in save


def test_one_idle_level_is_one_polarity():
    data = bench_data()
    data.update(chain_data("low", (), True))
    assert gate_count.judge(data, VDD, gate_count.falls(ARRIVAL))["idle_polarities"] == 1
