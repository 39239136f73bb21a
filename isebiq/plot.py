"""A small PNG of the ring-down: B between clock edges in grey, B at each clk falling edge in red."""

import sys
import zlib
from pathlib import Path

import numpy as np

from isebiq import benchpost, sampling

WIDTH, HEIGHT, MARGIN = 720, 260, 12


def png(path, pixels):
    height, width, _ = pixels.shape
    rows = b"".join(b"\x00" + pixels[row].astype(np.uint8).tobytes() for row in range(height))

    def chunk(kind, data):
        block = kind + data
        return len(data).to_bytes(4, "big") + block + zlib.crc32(block).to_bytes(4, "big")

    head = width.to_bytes(4, "big") + height.to_bytes(4, "big") + bytes([8, 2, 0, 0, 0])
    Path(path).write_bytes(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", head) + chunk(b"IDAT", zlib.compress(rows, 9))
                           + chunk(b"IEND", b""))


def draw(path, out):
    data = sampling.read_columns(path, ["time", "clk", "bpp", "bpn"])
    time, diff = data["time"], data["bpp"] - data["bpn"]
    edges, samples = benchpost.bp_samples(path)
    span = max(np.max(np.abs(diff)), 1e-3) * 1.05

    def to_x(t):
        return np.clip(MARGIN + (t - time[0]) / (time[-1] - time[0]) * (WIDTH - 2 * MARGIN), 0, WIDTH - 1).astype(int)

    def to_y(v):
        return np.clip(HEIGHT / 2 - v / span * (HEIGHT / 2 - MARGIN), 0, HEIGHT - 1).astype(int)

    pixels = np.full((HEIGHT, WIDTH, 3), 255)
    pixels[HEIGHT // 2, MARGIN:WIDTH - MARGIN] = (200, 200, 200)

    # continuous trace, one vertical run per column
    columns = to_x(time)
    rows = to_y(diff)
    for column in np.unique(columns):
        chosen = rows[columns == column]
        pixels[chosen.min():chosen.max() + 1, column] = (150, 150, 150)

    # samples at the clk falling edges
    for x, y in zip(to_x(edges), to_y(samples)):
        pixels[max(y - 1, 0):y + 2, max(x - 1, 0):x + 2] = (200, 0, 0)
    png(out, pixels)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: python3 -m isebiq.plot ringdown.txt out.png", file=sys.stderr)
        sys.exit(2)
    try:
        draw(sys.argv[1], sys.argv[2])
    except (ValueError, OSError) as error:
        print(f"plot: {error}", file=sys.stderr)
        sys.exit(1)
