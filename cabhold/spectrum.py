"""Coherent spectrum figures"""
import argparse
import sys

import numpy as np


class MeasurementError(ValueError):
    pass


def read_samples(path):
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith(("#", "*")):
                continue
            try:
                values.append(float(fields[-1]))
            except ValueError:
                raise MeasurementError(f"{path}:{number}: cannot read a sample from {line.strip()!r}")
    if not values:
        raise MeasurementError(f"{path}: no samples")
    return np.array(values)


def record(samples, skip=0, count=None):
    """The record after its settling samples, failing when it is short"""
    samples = samples[skip:]
    if count is not None:
        if len(samples) < count:
            raise MeasurementError(f"{len(samples)} samples after settling, {count} needed")
        samples = samples[:count]
    return samples


def tone_bin(samples, expected=None):
    """Bin of the largest non-DC tone, checked against the expected bin"""
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    found = int(np.argmax(spectrum[1:]) + 1)
    if expected is not None and found != expected:
        raise MeasurementError(f"largest tone in bin {found}, expected bin {expected}")
    return found


def alias(harmonic_bin, length):
    """Fold a harmonic's bin into the first Nyquist zone"""
    folded = harmonic_bin % length
    return min(folded, length - folded)


def figures(samples, signal_bin):
    """SFDR, HD2 and HD3 in dB of a coherent record with no window"""
    samples = np.asarray(samples, dtype=float)
    length = len(samples)
    if length < 16 or length % 2:
        raise MeasurementError(f"record of {length} samples; an even count of at least 16 is needed")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("record holds a value that is not finite")
    if not 0 < signal_bin < length // 2:
        raise MeasurementError(f"signal bin {signal_bin} outside 1..{length // 2 - 1}")
    tone_bin(samples, signal_bin)

    power = np.abs(np.fft.rfft(samples)) ** 2
    signal = power[signal_bin]
    spurs = power.copy()
    spurs[0] = 0.0
    spurs[signal_bin] = 0.0
    worst = int(np.argmax(spurs))
    floor = signal * 1e-30

    def relative(bin_power):
        return 10 * np.log10(max(bin_power, floor) / signal)

    return {
        "sfdr_db": -relative(spurs[worst]),
        "hd2_dbc": relative(power[alias(2 * signal_bin, length)]),
        "hd3_dbc": relative(power[alias(3 * signal_bin, length)]),
        "spur_bin": worst,
        "amplitude_v": 2 * np.sqrt(signal) / length,
    }


def sndr(samples, signal_bin):
    """Signal to noise and distortion in dB of a coherent record with no window, DC left out"""
    samples = np.asarray(samples, dtype=float)
    figures(samples, signal_bin)
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[-1] /= 2
    rest = power[1:signal_bin].sum() + power[signal_bin + 1:].sum()
    if rest <= power[signal_bin] * 1e-30:
        raise MeasurementError("record holds no noise or distortion, so its SNDR is unbounded")
    return 10 * np.log10(power[signal_bin] / rest)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SFDR, HD2 and HD3 of a coherent record")
    parser.add_argument("samples", help="text file, one sample a line (last column read)")
    parser.add_argument("--bin", type=int, required=True, help="signal bin")
    parser.add_argument("--skip", type=int, default=0, help="settling samples to drop first")
    parser.add_argument("--count", type=int, default=None, help="samples in the record")
    parser.add_argument("--prefix", default="", help="prefix of the printed names")
    args = parser.parse_args(argv)
    try:
        samples = record(read_samples(args.samples), args.skip, args.count)
        result = figures(samples, args.bin)
    except (OSError, MeasurementError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    for name in ("sfdr_db", "hd2_dbc", "hd3_dbc", "amplitude_v"):
        print(f"{args.prefix}{name} = {result[name]:.4f}")
    print(f"{args.prefix}spur_bin = {result['spur_bin']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
