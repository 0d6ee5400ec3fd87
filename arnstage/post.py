import sys

from .measure import MeasureError
from .records import RecordError, read_record, run_folder


def report(compute, errors=(RecordError, MeasureError)):
    """Print the figures that COMPUTE returns as name = value, or the error that it raises; give the exit code."""
    try:
        figures = compute()
    except errors as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def run(record, vectors, compute):
    """Read RECORD from the run folder, compute the figures and print them as name = value."""
    return report(lambda: compute(read_record(run_folder() / record, vectors)))
