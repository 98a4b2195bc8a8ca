"""Writes the datasheet's plots (doc/datasheet_*.png) from a sign-off run's folder.

usage: python3 tools/datasheet_plots.py [RUN_FOLDER]   (default build/signoff/okalinksense)
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from okalinksense import measure  # noqa: E402
from okalinksense.model import Model, ModelError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
STYLE = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
DOC = ROOT / "doc"
RATES = [100e6, 200e6, 312.5e6, 500e6, 625e6, 800e6, 1e9, 1.25e9]


class PlotError(Exception):
    pass


def printed(path):
    if not path.is_file():
        raise PlotError(f"no {path}")
    return measure.parse_figures(path.read_text())


def model(run, corner):
    path = run / "spec/model" / corner / "model_params.json"
    if not path.is_file():
        raise PlotError(f"no {path}")
    return Model.load(path)


def held(run, corner):
    figures = printed(run / "spec/threshold" / corner / "command.log")
    return int(figures["code"]), figures["assert_mvppd"], figures["deassert_mvppd"]


def seeds(run):
    points = []
    for folder in sorted((run / "spec/threshold").glob("tt_sample_*")):
        figures = printed(folder / "command.log")
        points.append((figures["assert_mvppd"], figures["deassert_mvppd"]))
    if not points:
        raise PlotError("no mismatch samples in the threshold runs")
    return points


def figure(name, title, xlabel, ylabel):
    fig, ax = plt.subplots(figsize=(5.6, 3.6), dpi=100)
    ax.set_title(title, fontsize=10)
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.grid(True, alpha=0.3)
    return fig, ax, DOC / f"datasheet_{name}.png"


def save(fig, ax, path):
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"datasheet_plots: wrote {path.relative_to(ROOT)}")


def threshold_against_code(run):
    fig, ax, path = figure("code", "Threshold against code, 1010 at 100 Mb/s",
                           "trim code", "amplitude (mVppd)")
    codes = list(range(32))
    for corner in CORNERS:
        m = model(run, corner)
        asserts, deasserts = [], []
        for code in codes:
            try:
                asserts.append(m.assert_mvppd(code))
            except ModelError:
                asserts.append(float("nan"))  # no threshold at this code
            try:
                deasserts.append(m.deassert_mvppd(code))
            except ModelError:
                deasserts.append(float("nan"))
        ax.plot(codes, asserts, color=STYLE[corner], label=f"assert, model, {corner}")
        ax.plot(codes, deasserts, color=STYLE[corner], ls="--", label=f"deassert, model, {corner}")
        code, a, d = held(run, corner)
        ax.plot([code], [a], "o", color=STYLE[corner], label=f"transistors, held code, {corner}")
        ax.plot([code], [d], "s", color=STYLE[corner], mfc="none")
    save(fig, ax, path)


def threshold_against_rate(run):
    fig, ax, path = figure("rate", "Assert threshold against data rate, held code",
                           "data rate (Gb/s)", "assert amplitude (mVppd)")
    for corner in CORNERS:
        m = model(run, corner)
        code = held(run, corner)[0]
        values = []
        for rate in RATES:
            try:
                values.append(m.assert_mvppd(code, rate_bps=rate))
            except ModelError:
                values.append(float("nan"))
        ax.plot([r / 1e9 for r in RATES], values, color=STYLE[corner], label=f"model, {corner}")
    rate = printed(run / "spec/rate/ss_cold/command.log")
    ax.plot([0.1, 1.25], [rate["assert_100m_mvppd"], rate["assert_1g25_mvppd"]], "o",
            color=STYLE["ss_cold"], label="transistors, ss_cold")
    ax.set_yscale("log")
    save(fig, ax, path)


def corners(run):
    fig, ax, path = figure("corners", "Assert and deassert, held code and trimmed seeds",
                           "", "amplitude (mVppd)")
    for x, corner in enumerate(CORNERS):
        _, a, d = held(run, corner)
        ax.plot([x], [a], "o", color="tab:blue", label="assert" if x == 0 else None)
        ax.plot([x], [d], "s", color="tab:orange", label="deassert" if x == 0 else None)
    points = seeds(run)
    ax.plot([3] * len(points), [p[0] for p in points], "o", color="tab:blue", alpha=0.5)
    ax.plot([3] * len(points), [p[1] for p in points], "s", color="tab:orange", alpha=0.5)
    ax.set_xticks(range(4), list(CORNERS) + [f"tt, {len(points)} seeds"])
    ax.axhspan(51, 69, color="tab:blue", alpha=0.08, label="trimmed assert limits")
    save(fig, ax, path)


def wake(run):
    fig, ax, path = figure("wake", "Wake: PD falls as a 200 mVppd 1.25 Gb/s burst starts",
                           "time (ns)", "V")
    for corner in CORNERS:
        raws = sorted((run / "spec/wake" / corner).glob("*_wake.raw"))
        if not raws:
            raise PlotError(f"no wake waveform at {corner}")
        data = measure.read_raw(raws[-1])
        t = [x * 1e9 for x in data["time"]]
        ax.plot(t, data["v(sd)"], color=STYLE[corner], label=f"SD, {corner}")
        ax.plot(t, data["v(pd)"], color=STYLE[corner], ls=":", label=f"PD, {corner}")
    save(fig, ax, path)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    run = Path(argv[0]) if argv else ROOT / "build/signoff/okalinksense"
    try:
        for plot in (threshold_against_code, threshold_against_rate, corners, wake):
            plot(run)
    except (PlotError, measure.MeasureError, KeyError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
