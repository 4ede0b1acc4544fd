# ----------------------------------------------------------------------
# cal_transistors.py    band code, frequency and vctrl of make cal-transistors
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "sweeps"))
import cal_transistors as bench  # noqa: E402
from ossra import meter, whole  # noqa: E402

RUN_FOLDER = Path("spec") / bench.BENCH / bench.CORNER / "cal"
FREQUENCY_CYCLES = 64       # tank cycles a plotted frequency point
MAX_BYTES = 150_000
SOURCE = (f"extracted core and vco_hold, schematic buffer, coil model, tt; make cal-transistors "
          f"(signoff sim {bench.CONFIG} {bench.BENCH} --corner tt -D channel=MHZ)")


class PlotError(Exception):
    pass


def read_channel(folder):
    """Band steps, the window frequency and vctrl of one channel's run, times in us."""
    log, waves = folder / RUN_FOLDER / "run.log", folder / RUN_FOLDER / "waves.txt"
    if not log.is_file():
        raise PlotError(f"no run log at {log}")
    try:
        record = bench.read_record(log.read_text())
        data = whole.read_columns(waves, 2)
        first, last, hertz = bench.frequency_points(data[:, 0], data[:, 1], FREQUENCY_CYCLES)
    except (bench.BenchError, whole.RunError, meter.MeterError) as error:
        raise PlotError(f"{folder}: {error}") from None
    stride = max(1, len(data) // 4000)
    picked = slice(None, None, max(1, FREQUENCY_CYCLES // 4))
    return {
        "bands": record.bands,
        "done": record.done,
        "stop_us": data[-1, 0] * 1e6,
        "frequency": ((first[picked] + last[picked]) / 2 * 1e6, hertz[picked] / 1e6),
        "vctrl": (data[::stride, 0] * 1e6, data[::stride, 2]),
    }


def draw(runs, out):
    figure, axes = plt.subplots(3, len(runs), figsize=(9, 6.4), sharex="col", squeeze=False)
    for column, (channel, run) in enumerate(runs.items()):
        code_axis, frequency_axis, vctrl_axis = axes[:, column]
        times = [at / 1e3 for at, _ in run["bands"]] + [run["stop_us"]]
        codes = [code for _, code in run["bands"]]
        code_axis.step(times, codes + codes[-1:], where="post", color="C0")
        if run["done"] is not None:
            code_axis.axvline(run["done"][0] / 1e3, color="C3", linestyle=":", label="done")
            code_axis.legend(loc="upper right", fontsize=7)
        code_axis.set_ylim(-0.5, 7.5)
        code_axis.set_yticks(range(8))
        code_axis.set_ylabel("band code")
        code_axis.set_title(f"channel {channel} MHz, clk_ref {channel / bench.DIVIDE:.1f} MHz", fontsize=9)

        frequency_axis.plot(*run["frequency"], color="C1", linewidth=0.8)
        frequency_axis.axhline(channel, color="0.5", linestyle="--", linewidth=0.8)
        frequency_axis.set_ylabel("tank (MHz)\ndashed: channel", fontsize=9)

        vctrl_axis.plot(*run["vctrl"], color="C2", linewidth=0.8)
        vctrl_axis.set_ylabel("vctrl (V)")
        vctrl_axis.set_xlabel("time (us)")
    for axis in axes.flat:
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    figure.suptitle(SOURCE, fontsize=7)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90)
    plt.close(figure)
    if out.stat().st_size > MAX_BYTES:
        raise PlotError(f"{out} is {out.stat().st_size} bytes, over {MAX_BYTES}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/figures/cal_transistors.py")
    parser.add_argument("--run", type=Path, default=ROOT / "build/cal_transistors")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/figures/cal_transistors.png")
    parser.add_argument("--channel", type=int, choices=bench.CHANNELS, help="one channel; both when left out")
    args = parser.parse_args(argv)
    channels = (args.channel,) if args.channel else bench.CHANNELS
    try:
        runs = {channel: read_channel(args.run / str(channel)) for channel in channels}
        draw(runs, args.out)
    except PlotError as error:
        print(f"cal_transistors.py: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: {args.out.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
