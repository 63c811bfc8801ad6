# ============================================================================
# waveform.py  Readers for ngspice wrdata files
# ============================================================================
import math
import os
import sys

import numpy


class MeasurementError(Exception):
    pass


def read_columns(path, vectors, complex_values=False):
    """Return the scale and one array per vector of a wrdata file.

    wrdata writes, for every vector, its scale and then its value (real and
    imaginary parts for a complex vector). The scale columns must agree.
    """
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    width = 3 if complex_values else 2
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            try:
                values = [float(field) for field in line.split()]
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number row") from None
            if len(values) != width * vectors:
                raise MeasurementError(f"{path}:{number}: {len(values)} columns, expected {width * vectors}")
            if not all(math.isfinite(value) for value in values):
                raise MeasurementError(f"{path}:{number}: value is not finite")
            rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")

    table = numpy.array(rows)
    scale = table[:, 0]
    columns = []
    for index in range(vectors):
        base = index * width
        if not numpy.array_equal(table[:, base], scale):
            raise MeasurementError(f"{path}: scale of vector {index + 1} differs")
        if complex_values:
            columns.append(table[:, base + 1] + 1j * table[:, base + 2])
        else:
            columns.append(table[:, base + 1])
    if numpy.any(numpy.diff(scale) <= 0):
        raise MeasurementError(f"{path}: scale is not increasing")
    return scale, columns


def signoff_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return folder


def run(main, name):
    """Run a measurement, turning a MeasurementError into a failed exit."""
    try:
        main()
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
