"""SNDR of a bitstream: Blackman-Harris window, in-band noise and distortion against the tone.

Run in the spectrum bench's run folder: python3 -m kamberloop.spectrum [raw file]
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import density, rawfile

BAND = 7812.5
CLOCK = 1e6
RECORD = 4096
TONE_CYCLES = 5

# four-term Blackman-Harris, main lobe of 4 bins either side
WINDOW_TERMS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE = 4


def blackman_harris(length):
    phase = 2 * np.pi * np.arange(length) / length
    return sum((-1) ** order * term * np.cos(order * phase) for order, term in enumerate(WINDOW_TERMS))


def power_spectrum(samples):
    """One-sided power of each bin of the windowed record, with the window's noise bandwidth removed."""
    samples = np.asarray(samples, dtype=float)
    window = blackman_harris(len(samples))
    spectrum = np.fft.rfft((samples - samples.mean()) * window)
    return np.abs(spectrum) ** 2 / np.sum(window ** 2)


def sndr(samples, tone_bin, band_bins):
    """Tone power over the power of every other bin in the band, in dB.

    The tone takes its bin and LOBE bins either side; DC and its lobe are left out of both.
    """
    power = power_spectrum(samples)
    if not LOBE <= tone_bin <= band_bins - LOBE:
        raise ValueError(f"tone bin {tone_bin} is not inside the band of {band_bins} bins")
    if band_bins >= len(power):
        raise ValueError("the band reaches past the record")
    tone = power[tone_bin - LOBE:tone_bin + LOBE + 1].sum()
    noise_bins = np.ones(band_bins + 1, dtype=bool)
    noise_bins[:LOBE + 1] = False
    noise_bins[tone_bin - LOBE:tone_bin + LOBE + 1] = False
    noise = power[:band_bins + 1][noise_bins].sum()
    if noise <= 0:
        raise ValueError("the band holds no noise, so the SNDR is unbounded")
    return 10 * np.log10(tone / noise)


def stream_sndr(bits, record=RECORD, tone_cycles=TONE_CYCLES, band=BAND, clock=CLOCK):
    """SNDR of the last record bits of a 0/1 stream, whose tone has tone_cycles cycles in the record."""
    bits = np.asarray(bits)
    if len(bits) < record:
        raise ValueError(f"{len(bits)} bits, {record} needed")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("a bitstream holds only 0 and 1")
    band_bins = int(band * record / clock)
    return sndr(2.0 * bits[-record:] - 1.0, tone_cycles, band_bins)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    name = argv[0] if argv else "spectrum.raw"
    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        record = int(float(os.environ.get("SIGNOFF_RECORD", RECORD)))
        cycles = int(float(os.environ.get("SIGNOFF_CYCLES", TONE_CYCLES)))
        bits = density.bits(rawfile.read(folder / name), vdd)
        value = stream_sndr(bits, record=record, tone_cycles=cycles)
    except (OSError, ValueError) as error:
        raise SystemExit(f"spectrum: {error}") from None
    print(f"clocks = {len(bits)}")
    print(f"record = {record}")
    print(f"sndr = {value:.2f}")


if __name__ == "__main__":
    main()
