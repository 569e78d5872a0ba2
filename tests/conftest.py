# ------------------------------------------------------------------------------
# conftest.py  shared helpers of the measurement tests
# ------------------------------------------------------------------------------

import os
import subprocess
import sys

# one BLAS thread, as model/__init__.py sets for the bench, before numpy loads
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import numpy as np  # noqa: E402
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run_module(module, folder, arguments=(), **environment):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=ROOT)
    env.update({key: str(value) for key, value in environment.items()})
    result = subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


@pytest.fixture
def table_writer(tmp_path):
    def write(name, columns):
        write_table(tmp_path / name, columns)
        return tmp_path
    return write
