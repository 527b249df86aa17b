#!/usr/bin/env python3
# ============================================================================
# model_records.py            long ramp and spectrum from fitted models
# ============================================================================
import argparse
import datetime
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import flash4_model  # noqa: E402

RAMP_SAMPLES = 2 ** 16     # about 4400 samples a code
SPECTRUM_SAMPLES = 2 ** 16
SPECTRUM_CYCLES = 32749    # prime, just below Nyquist


def load(folder):
    path = Path(folder) / "parameters.json"
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    data = json.loads(path.read_text())
    for key in ("offsets", "kicks"):
        data[key] = {int(k): value for k, value in data.get(key, {}).items()}
    return flash4_model.Parameters(**data)


def linearity(parameters):
    """DNL and INL of a slow ramp a little beyond full scale, in LSB."""
    levels = np.linspace(-0.42, 0.42, RAMP_SAMPLES)
    return flash4_model.linearity(flash4_model.convert(levels, parameters), levels)


def spectrum(parameters):
    """ENOB and SFDR of a long coherent -0.5 dBFS sine near Nyquist."""
    sine, cycles = flash4_model.coherent_sine(SPECTRUM_SAMPLES, SPECTRUM_CYCLES)
    codes = flash4_model.convert(sine, parameters)
    values = (codes - 7.5) * flash4_model.LSB
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    spurs = np.delete(power[1:], cycles - 1)
    sfdr = 10 * np.log10(power[cycles] / spurs.max())
    return flash4_model.enob(codes, cycles), sfdr


def main():
    parser = argparse.ArgumentParser(description="long model records from model bench runs")
    parser.add_argument("record", choices=["linearity", "spectrum"])
    parser.add_argument("folders", nargs="+", help="run folders holding parameters.json")
    arguments = parser.parse_args()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, text=True,
                            capture_output=True).stdout.strip() or "unknown"
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    print(f"flash4 model {arguments.record} record")
    print(f"Written by benches/model_records.py (make model-{arguments.record}), not by hand.")
    print(f"Commit {commit}, written {started}.")
    print("Model fitted by the model bench from schematic block benches, at the nominal points")
    print("and for each mismatch sample; the run folder of each fit is named on its line.")
    print()
    try:
        for folder in arguments.folders:
            parameters = load(folder)
            name = str(folder)
            if arguments.record == "linearity":
                dnl, inl = linearity(parameters)
                print(f"{name}: dnl {dnl.min():+.3f} to {dnl.max():+.3f} LSB   "
                      f"inl {inl.min():+.3f} to {inl.max():+.3f} LSB   {RAMP_SAMPLES} samples")
            else:
                enob, sfdr = spectrum(parameters)
                print(f"{name}: enob {enob:.3f} bit   sfdr {sfdr:.1f} dB   "
                      f"{SPECTRUM_SAMPLES} samples, {SPECTRUM_CYCLES} cycles")
    except (ValueError, TypeError) as error:
        print(f"model_records.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
