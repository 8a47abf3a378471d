"""sitcrl datasheet plots."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .column_post import cell_x  # noqa: E402
from .measure import MeasureError  # noqa: E402
from .waves import WaveError, read_wrdata  # noqa: E402

SIZE = (6.4, 4.6)
DPI = 100


def _stack(axes, t, traces, title):
    """Draw traces (label, values) on stacked axes that share the time axis."""
    for ax, (label, values) in zip(axes, traces):
        ax.plot(t * 1e9, values, linewidth=1.0)
        ax.set_ylabel(label, rotation=0, ha="right", va="center", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(True, linewidth=0.3)
    axes[0].set_title(title, fontsize=9)
    axes[-1].set_xlabel("time (ns)", fontsize=8)


def column_plot(waves_path, out, corner):
    """A read and a masked write, then an unmasked write, on row 0 of the column."""
    waves = read_wrdata(waves_path)
    t = waves["time"]
    traces = [
        ("RWL0", waves["v(rwl0)"]),
        ("RBL", waves["v(xcol.rbl)"]),
        ("Q", waves["v(q)"]),
        ("LBE", waves["v(lbe)"]),
        ("WBL", waves["v(xcol.wbl)"]),
        ("WWL0", waves["v(wwl0)"]),
        ("X0", cell_x(waves, 0)),
    ]
    fig, axes = plt.subplots(len(traces), 1, sharex=True, figsize=(SIZE[0], 5.4))
    _stack(axes, t, traces, f"Extracted column at {corner}: masked write, then unmasked write of the same D (V)")
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)
    plt.close(fig)


def wake_plot(waves_path, out, corner):
    """Power-down and wake-up of the whole macro."""
    waves = read_wrdata(waves_path)
    t = waves["time"]
    traces = [
        ("CLK", waves["v(clk)"]),
        ("PD", waves["v(pd)"]),
        ("VDDP", waves["v(xdut.vddp)"]),
        ("READY", waves["v(ready)"]),
        ("I(VDD) mA", -waves["i(vdd)"] * 1e3),
    ]
    fig, axes = plt.subplots(len(traces), 1, sharex=True, figsize=SIZE)
    _stack(axes, t, traces, f"Whole macro at {corner}: power-down and wake-up (V)")
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)
    plt.close(fig)


def read_sweep_table(path):
    """Columns of the model's temperature sweep, by name."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two sweep points")
    names = lines[0]
    if names[0] != "temp_c":
        raise ValueError(f"{path}: first column is {names[0]}, not temp_c")
    columns = {name: [] for name in names}
    for row in lines[1:]:
        if len(row) != len(names):
            raise ValueError(f"{path}: row {' '.join(row)} has {len(row)} fields, not {len(names)}")
        for name, field in zip(names, row):
            columns[name].append(float(field))
    return columns


def model_plot(sweep_folder, out, corner):
    """Read access and standby current over temperature, from the model at three corners."""
    fig, (access, standby) = plt.subplots(1, 2, figsize=(SIZE[0], 3.0))
    for name, supply in (("slow", "1.08 V"), ("typical", "1.2 V"), ("fast", "1.32 V")):
        sweep = read_sweep_table(Path(sweep_folder) / f"sweep_{name}.txt")
        label = f"{name}, {supply}"
        access.plot(sweep["temp_c"], sweep["t_access_ns"], label=label, linewidth=1.0)
        standby.semilogy(sweep["temp_c"], sweep["i_standby_ua"], label=label, linewidth=1.0)
    access.set_ylabel("RWL to Q access (ns)", fontsize=8)
    standby.set_ylabel("standby current (uA)", fontsize=8)
    for ax in (access, standby):
        ax.set_xlabel("temperature (C)", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(True, linewidth=0.3)
        ax.legend(fontsize=7)
    fig.suptitle(f"Model, {corner}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)
    plt.close(fig)


PLOTS = {"column": column_plot, "wake": wake_plot, "model": model_plot}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw one datasheet plot from a bench's wave file.")
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("waves", type=Path, help="wave file, or the model's sweep folder")
    parser.add_argument("out", type=Path)
    parser.add_argument("--corner", required=True)
    args = parser.parse_args(argv)
    try:
        PLOTS[args.plot](args.waves, args.out, args.corner)
    except (WaveError, MeasureError, KeyError, ValueError, OSError) as error:
        print(f"plots {args.plot}: {error}", file=sys.stderr)
        return 1
    print(f"plots: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
