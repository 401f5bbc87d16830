import argparse
import resource
import sys
from pathlib import Path

import numpy as np

from . import linearity, realmodel, spectrum
from .measure import MeasureError

AVERAGE = 6
SEED = 1

# Code density: 2**20 samples of a 9.8 kHz sine 0.3 dB above full scale. Near mid-scale a code then holds
# about 630 hits, so even independent hits would leave a code width within 0.04 LSB (one standard deviation).
HISTOGRAM_POINTS = 1 << 20
HISTOGRAM_BIN = 1031
HISTOGRAM_DBFS = 0.3

# Spectra: 65536 points at -0.5 dBFS, one tone near Nyquist (4.978 MHz) and one at 1.000 MHz
SPECTRUM_POINTS = 1 << 16
SPECTRUM_BINS = {"nyquist": 32623, "low": 6553}
SPECTRUM_DBFS = -0.5


def _cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# RECORDS
def linearity_record(params, folder, noise):
    record = realmodel.run_record(params, folder, HISTOGRAM_POINTS, HISTOGRAM_BIN, HISTOGRAM_DBFS,
                                  avg=AVERAGE, seed=SEED, noise=noise)
    result = linearity.sine_linearity(linearity.histogram(record.codes))
    table = Path(folder) / "linearity.txt"
    with table.open("w") as out:
        out.write("# code hits dnl_lsb inl_lsb (inl at the transition into the code)\n")
        for code in range(1, result.hits.size - 1):
            out.write(f"{code} {result.hits[code]} {result.dnl[code - 1]:.5f} {result.inl[code - 1]:.5f}\n")
    found = linearity.figures(result)
    found["missing_code_list"] = " ".join(str(code) for code in result.missing) or "none"
    return record, found


def spectrum_record(params, folder, tone):
    signal_bin = SPECTRUM_BINS[tone]
    record = realmodel.run_record(params, folder, SPECTRUM_POINTS, signal_bin, SPECTRUM_DBFS,
                                  avg=AVERAGE, seed=SEED, noise=True)
    found = {
        "frequency_mhz": signal_bin / SPECTRUM_POINTS * 10.0,
        "sndr_db": spectrum.sndr_db(record.codes, signal_bin),
        "snr_db": spectrum.snr_db(record.codes, signal_bin),
        "sfdr_db": spectrum.sfdr_db(record.codes, signal_bin),
        "enob": spectrum.enob(record.codes, signal_bin),
    }
    return record, found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sacora.records")
    parser.add_argument("record", choices=("linearity", "spectrum"))
    parser.add_argument("params", help="model.params of the corner")
    parser.add_argument("folder", help="run folder of the record")
    parser.add_argument("--noise", choices=("on", "off"), default="on", help="model noise (linearity)")
    parser.add_argument("--tone", choices=sorted(SPECTRUM_BINS), default="nyquist", help="tone (spectrum)")
    arguments = parser.parse_args(argv)

    start = _cpu_seconds()
    try:
        if arguments.record == "linearity":
            record, found = linearity_record(arguments.params, arguments.folder, arguments.noise == "on")
        else:
            record, found = spectrum_record(arguments.params, arguments.folder, arguments.tone)
    except (realmodel.ParamError, realmodel.ModelError, MeasureError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    print(f"params = {Path(arguments.params).resolve()}")
    print(f"points = {record.codes.size}")
    print(f"weight1 = {record.w1:.6g}")
    print(f"weight2 = {record.w2:.6g}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, (float, np.floating)) else f"{name} = {value}")
    print(f"cpu_s = {_cpu_seconds() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
