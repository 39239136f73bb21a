"""Ring-down plot: B between clock edges in grey, B at each clk falling edge in red."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from isebiq import benchpost, sampling  # noqa: E402


def draw(path, out, title="Ring-down at tt, codes 8/8 (int_bp extracted, the rest on schematics)"):
    data = sampling.read_columns(path, ["time", "clk", "bpp", "bpn"])
    time_us, diff = data["time"] * 1e6, data["bpp"] - data["bpn"]
    edges, samples = benchpost.bp_samples(path)

    figure, axes = plt.subplots(figsize=(7.2, 2.8), dpi=100)
    axes.plot(time_us, diff, color="0.65", linewidth=0.4, label="bpp - bpn")
    axes.plot(edges * 1e6, samples, ".", color="#c00000", markersize=3, label="at clk falling edges")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("B, differential (V)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8, frameon=False)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: python3 -m isebiq.plot ringdown.txt out.png", file=sys.stderr)
        sys.exit(2)
    try:
        draw(sys.argv[1], sys.argv[2])
    except (ValueError, OSError) as error:
        print(f"plot: {error}", file=sys.stderr)
        sys.exit(1)
