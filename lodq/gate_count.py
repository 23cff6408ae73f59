import os
import sys

from lodq import gate, measure
from lodq.spice import Environment, SpiceError, cpu_seconds, run

UI = gate.UI
READ = gate.READS[0]
JUDGED = READ + gate.WORD
# The shifted chain's path is up to 270 ps longer than the others' at slow, so the tail is longer than the gate
# bench's.
STOP = READ + gate.BURSTS * gate.WORD + gate.POSTAMBLE + gate.TAIL + 0.4e-9

# A first deck with one unshifted chain runs until the judged burst's first rising edge has reached the gate
# on the slowest path seen (1.13 ns after the launch at slow, 1.24 ns with the wire load doubled), and gives
# that edge's arrival, from which the second deck places every fall of gate_en.
PROBE_STOP = JUDGED + 1.8e-9

# fall of gate_en after the judged burst's first rising edge at the gate, whose eighth falling edge is 15 UI later
FALLS = {"early": 40e-12, "middle": 1000e-12, "late": 15 * UI - 60e-12, "low": 1000e-12}
PLACES = {"early": (0.0, UI / 2), "middle": (UI, 14 * UI), "late": (14 * UI, 15 * UI - gate.EDGE),
          "low": (UI, 14 * UI)}

# The idle bias of dqs_rx holds every part within 4.5 sigma idling high, so the low chain carries a shift on
# na_p beyond the bias to judge a gate whose strobe idles low. From the trips of the dqs_rx bench it puts the
# biased trip about 55, 39 and 53 mV above 0 V at typical, slow and fast.
SHIFTS = {"early": 0.0, "middle": 0.0, "late": 0.0, "low": -0.12}

# The released level is taken at the gate inputs 100 ps before the DRAM's enable, a UI ahead of the preamble,
# reaches them on each chain's own path.
IDLE_AHEAD = 3 * UI + 100e-12


class CountError(RuntimeError):
    pass


def falls(arrival):
    """Fall of each chain's gate_en, from the judged burst's arrival at the gate after the DRAM's launch."""
    if not 0.0 < arrival < gate.WORD:
        raise CountError(f"the judged burst reaches the gate {arrival * 1e12:.0f} ps after its launch, "
                         "outside 0 to 16 UI")
    return {name: JUDGED + arrival + after for name, after in FALLS.items()}


def arrival(data, vdd, name="probe"):
    """Launch of the judged burst to its first rising edge at the gate inputs, from the probe deck."""
    time = data["time"]
    pad = data["v(dqs_t)"] - data["v(dqs_c)"]
    pad_rises = measure.crossings(time, pad, gate.PAD_THRESHOLD, "rise", "strobe pad")
    first_pad = gate.first_after(pad_rises, READ, "strobe pad rise")
    rises = measure.crossings(time, data[f"v(dly_{name})"], vdd / 2, "rise", "delayed strobe")
    rises = rises[rises > first_pad]
    if rises.size < 9:
        raise measure.MeasureError(f"the probe deck shows {rises.size} delayed rising edges of the read, not 9")
    return float(rises[8]) - JUDGED


def placement(name, fall, spans):
    """Where gate_en began to fall against the judged burst at the gate, and an error where it missed its place."""
    first = spans[1][0] + UI / 4
    last = first + 15 * UI
    after = fall - first
    low, high = PLACES[name]
    if not low < after < high:
        raise CountError(f"{name}: gate_en falls {after * 1e12:.0f} ps after the judged burst's first rising edge "
                         f"at the gate, outside {low * 1e12:.0f} to {high * 1e12:.0f} ps")
    return after, last - fall


def probe_deck(vdd, vddq, codes, netlist):
    """One read on the strobe pads and one unshifted chain, its gate_en held high."""
    lines = gate.pads(vdd, vddq, codes, netlist, reads=[READ], write=False)
    lines += gate.gate_en_source("gate_en_probe", [(READ - gate.WORD / 4, PROBE_STOP)], vdd)
    chain_lines, chain_save = gate.chain("probe", 0.0, "gate_en_probe")
    lines += chain_lines
    lines.append(f".tran {gate.STEP} {PROBE_STOP:.6g} uic")
    return "\n".join(lines), ["v(dqs_t)", "v(dqs_c)"] + chain_save


def deck(vdd, vddq, codes, netlist, placed):
    """One read on the strobe pads, and one receive chain for each fall of gate_en."""
    lines = gate.pads(vdd, vddq, codes, netlist, reads=[READ], write=False)
    save = ["v(dqs_t)", "v(dqs_c)"]
    rise = READ - gate.WORD / 4
    for name, fall in placed.items():
        node = f"gate_en_{name}"
        lines += gate.gate_en_source(node, [(rise, fall)], vdd)
        chain_lines, chain_save = gate.chain(name, SHIFTS[name], node)
        lines += chain_lines
        save += chain_save + [f"v({node})"]
    lines.append(f".tran {gate.STEP} {STOP:.6g} uic")
    return "\n".join(lines), save


def judge(data, vdd, placed):
    time = data["time"]
    pad = data["v(dqs_t)"] - data["v(dqs_c)"]
    figures, levels = {}, []
    for name, fall in placed.items():
        result = gate.judge_chain(time, pad, data[f"v(dly_{name})"], data[f"v(strobe_{name})"],
                                  data[f"v(strobe_b_{name})"],
                                  [data[f"v(xdes_even_{name}.div_a)"], data[f"v(xdes_even_{name}.div_b)"]],
                                  vdd, reads=[READ])
        after, ahead = placement(name, fall, result["spans"])
        fewest, most, split = gate.burst_figures(result["rising"], result["falling"])
        figures[f"{name}_closed_edges"] = result["closed_edges"]
        figures[f"{name}_closed_steps"] = result["closed_steps"]
        figures[f"{name}_burst_edges_min"] = fewest
        figures[f"{name}_burst_edges_max"] = most
        figures[f"{name}_burst_split_errors"] = split
        figures[f"{name}_fall_after_first_ps"] = after * 1e12
        figures[f"{name}_fall_before_last_ps"] = ahead * 1e12
        levels.append(gate.idle_level(time, data[f"v(dly_{name})"], vdd, result["spans"][0][0] + UI / 4 - IDLE_AHEAD))
        figures[f"{name}_idle_high"] = levels[-1]
    figures["idle_polarities"] = len(set(levels))
    return figures


def main():
    start = cpu_seconds()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        if corner not in gate.LANE_CODES:
            raise CountError(f"no lane codes for corner {corner!r}")
        environment = Environment()
        environment.folder.mkdir(parents=True, exist_ok=True)
        vdd, vddq = environment.params["vdd"], environment.params["vddq"]
        netlist = environment.netlist.read_text()
        body, save = probe_deck(vdd, vddq, gate.LANE_CODES[corner], netlist)
        reached = arrival(run(environment, "gate_count_probe", body, save), vdd)
        placed = falls(reached)
        body, save = deck(vdd, vddq, gate.LANE_CODES[corner], netlist, placed)
        figures = judge(run(environment, "gate_count", body, save), vdd, placed)
        figures["arrival_ps"] = reached * 1e12
    except (SpiceError, CountError, gate.GateError, measure.MeasureError) as error:
        print(f"gate_count bench failed: {error}", file=sys.stderr)
        return 1
    figures["cpu_seconds"] = cpu_seconds() - start
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
