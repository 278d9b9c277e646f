import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def flat_record(path, columns):
    """A short uniform record of ones under the given column names, time first."""
    names = ["time", *columns]
    rows = [" ".join(f"{value:.10g}" for value in [k * 2e-12] + [1.0] * len(columns)) for k in range(10)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
