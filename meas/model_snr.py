# ------------------------------------------------------------------
# model_snr.py   In-band SNR of the model's tone record
# ------------------------------------------------------------------
"""Reads codes.txt that the model's station writes (a header line 'code', then one code a line) and prints
the in-band SNR of the record.

The record is Hann-windowed. The signal is the power of the bins within SIGNAL_BINS of the largest in-band
bin, and the noise is every other bin from 2.0 to 3.33 MHz. Both are sums of bin powers under the same
window, so the window's noise bandwidth cancels.
"""

import os
import sys

import numpy as np

from waveforms import BadInput

FS = 16e6
BAND = (2.0e6, 3.3333e6)
SIGNAL_BINS = 3
LEAST_RECORD = 4096


def read_codes(path):
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error}") from None
    if header != ["code"]:
        raise BadInput(f"{path} does not start with the header 'code'")
    if any(len(row) != 1 for row in rows):
        raise BadInput(f"{path} has a row that is not one value")
    try:
        codes = np.array([float(row[0]) for row in rows])
    except ValueError:
        raise BadInput(f"{path} holds a value that is not a number") from None
    if len(codes) < LEAST_RECORD or not np.all(np.isfinite(codes)):
        raise BadInput(f"{path} holds {len(codes)} finite codes, fewer than {LEAST_RECORD}")
    return codes


def snr_db(codes, fs=FS, band=BAND):
    """(SNR in dB, tone frequency in Hz) of a record, over the band."""
    count = len(codes)
    window = np.hanning(count)
    spectrum = np.abs(np.fft.rfft((codes - np.mean(codes)) * window)) ** 2
    frequency = np.arange(len(spectrum)) * fs / count
    inside = np.nonzero((frequency >= band[0]) & (frequency <= band[1]))[0]
    peak = inside[np.argmax(spectrum[inside])]
    signal = (np.abs(np.arange(len(spectrum)) - peak) <= SIGNAL_BINS)
    noise = spectrum[inside][~signal[inside]].sum()
    if noise <= 0:
        raise BadInput("the record has no in-band noise, so it cannot be a converter's")
    return 10 * np.log10(spectrum[signal].sum() / noise), frequency[peak]


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        value, tone = snr_db(read_codes(os.path.join(folder, "codes.txt")))
    except BadInput as error:
        print(f"model_snr.py: {error}", file=sys.stderr)
        return 2
    print(f"tone_mhz = {tone / 1e6:.6g}")
    print(f"snr_db = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
