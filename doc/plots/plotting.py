"""Shared plot steps."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def require(path, hint):
    """Stop with the hint if an input is missing, else say that it is read."""
    if not Path(path).is_file():
        sys.exit(f"missing {path}: {hint}")
    print(f"reading {path}")


def save(figure, output, source):
    """Write a PNG that names its generator and inputs in its metadata."""
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=100, metadata={"Description": source})
    print(f"wrote {output} ({output.stat().st_size / 1e3:.0f} kB)")
