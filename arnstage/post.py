import sys

from .measure import MeasureError
from .records import RecordError, read_record, run_folder


def run(record, vectors, compute):
    """Read RECORD from the run folder, compute the figures and print them as name = value."""
    try:
        columns = read_record(run_folder() / record, vectors)
        figures = compute(columns)
    except (RecordError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
