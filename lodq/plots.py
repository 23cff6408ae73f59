import argparse
import sys
from pathlib import Path

import numpy as np

from lodq import lane, measure
from lodq.spice import ROOT, SpiceError, read_data

PLOTS = ROOT / "doc" / "plots"
UI = lane.UI


def figure(width=5.0, height=3.2):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot
    return plot.subplots(figsize=(width, height), dpi=100)


def channel_loss(folder):
    """Insertion loss of the channel between 50 ohm ports, from the channel bench's ac run."""
    table = np.loadtxt(Path(folder) / "channel_ac.txt")
    frequency, far, source = table[:, 0], table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4]
    loss = -20 * np.log10(np.abs(2 * far / source))
    canvas, axes = figure()
    axes.plot(frequency / 1e9, loss, color="tab:blue")
    axes.axvline(4, color="gray", linestyle=":")
    axes.set_xlim(0, 16)
    axes.set_ylim(0, 1.1 * loss[frequency <= 16e9].max())
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("insertion loss (dB)")
    axes.set_title("channel, bench channel at typical", fontsize=9)
    axes.annotate(f"{np.interp(4e9, frequency, loss):.2f} dB at 4 GHz", (4, np.interp(4e9, frequency, loss)),
                  xytext=(6, np.interp(4e9, frequency, loss) - 2), fontsize=8, arrowprops={"arrowstyle": "->"})
    axes.grid(alpha=0.3)
    canvas.tight_layout()
    canvas.savefig(PLOTS / "channel_loss.png")


def eye(time, value, launch, delay, vref, title, name):
    """Two unit intervals of a waveform folded at the bit rate, centred on the delay of greatest opening."""
    canvas, axes = figure()
    for start in launch[1:-2]:
        inside = (time >= start + delay - UI) & (time <= start + delay + UI)
        axes.plot((time[inside] - start - delay) * 1e12, value[inside], color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.axhline(vref, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_xlim(-UI * 1e12, UI * 1e12)
    axes.set_xlabel("time from the centre of the eye (ps)")
    axes.set_ylabel("pad voltage (V)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    canvas.tight_layout()
    canvas.savefig(PLOTS / name)


def read_eye(folder, corner):
    """Read eye at the controller's DQ pad, from the lane's read run."""
    save = ["v(dq)", "v(dqs_t)", "v(dqs_c)", "v(xslice.rx_p)", "v(xslice.rx_n)", "v(xslice.dqs_in)",
            "v(xslice.strobe)", "v(xslice.vref)", "v(rclk)"]
    save += [f"v(rxd_{half}{bit})" for half in ("even", "odd") for bit in range(4)]
    save += [f"i(v{name})" for name in lane.SUPPLIES]
    data = read_data(Path(folder) / "read.data", save)
    time, pad = data["time"], data["v(dq)"]
    start = 400e-12
    launch = start + (lane.LEAD + np.arange(lane.COMPARED)) * UI
    bits = lane.stream()[lane.LEAD:lane.LEAD + lane.COMPARED]
    vref = float(np.mean(data["v(xslice.vref)"][time > start]))
    found = measure.eye(time, pad, launch, bits, vref, (0, 2.5e-9))
    eye(time, pad, launch, found["delay"], vref,
        f"read eye at the DQ pad, lane at {corner}, schematics: {found['height'] * 1e3:.0f} mV, {found['width']:.2f} UI",
        f"read_eye_{corner}.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lodq.plots", description="draws the plots in doc/plots")
    parser.add_argument("kind", choices=["channel", "eye"])
    parser.add_argument("folder", help="the run folder of the channel bench or of the lane")
    parser.add_argument("--corner", default="typical")
    arguments = parser.parse_args(argv)
    PLOTS.mkdir(parents=True, exist_ok=True)
    try:
        if arguments.kind == "channel":
            channel_loss(arguments.folder)
        else:
            read_eye(arguments.folder, arguments.corner)
    except (OSError, ValueError, SpiceError, measure.MeasureError) as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
