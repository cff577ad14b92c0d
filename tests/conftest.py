import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


def write_raw(path, time, traces):
    """An ngspice binary transient raw file, as ngspice 45 writes it."""
    names = ["time", *traces]
    header = [
        "Title: synthetic",
        "Date: Thu Jan  1 00:00:00  1970",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(time)}",
        "Variables:",
        *(f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)),
        "Binary:",
    ]
    data = np.column_stack([time, *traces.values()]).astype("<f8")
    Path(path).write_bytes(("\n".join(header) + "\n").encode() + data.tobytes())
    return path


@pytest.fixture
def raw_writer():
    return write_raw


@pytest.fixture
def bench_loader():
    """A bench script loaded as a module by its name under benches/."""
    def load(name):
        spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        return module
    return load
