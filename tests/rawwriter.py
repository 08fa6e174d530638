"""Writes small ngspice raw files for the tests."""

import numpy as np


def write(path, vectors, binary=True):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = [
        "Title: test",
        "Date: test",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    if binary:
        lines.append("Binary:")
        path.write_bytes(("\n".join(lines) + "\n").encode() + table.astype("<f8").tobytes())
    else:
        lines.append("Values:")
        for index, row in enumerate(table):
            lines.append(f" {index}\t" + "\n\t".join(f"{value:.12e}" for value in row))
        path.write_text("\n".join(lines) + "\n")


def stream_run(bits, vdd=1.8, period=1e-6, steps=20, delay=5e-9):
    """Clock and bitstream waveforms: each bit appears at bs shortly after its rising clock edge."""
    time = np.arange(0, (len(bits) + 1) * period, period / steps)
    clock = np.where((time % period) >= period / 2, vdd, 0.0)
    clock = np.convolve(clock, np.ones(2) / 2, mode="same")
    index = np.clip(np.floor((time - period / 2 - delay) / period).astype(int), -1, len(bits) - 1)
    stream = np.where(index >= 0, np.asarray(bits)[np.maximum(index, 0)] * vdd, 0.0)
    return {"time": time, "v(clk)": clock, "v(bs)": stream}
