import os
import sys

import numpy as np


def fail(prog, msg):
    print(f"{prog}: error: {msg}", file=sys.stderr)
    sys.exit(2)


def read_record(prog, name, columns, what):
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, name)
    try:
        d = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        fail(prog, f"cannot read {path}: {e}")
    if d.shape[1] != columns or d.shape[0] < 100 or not np.all(np.isfinite(d)):
        fail(prog, f"{path}: expected {columns} finite columns ({what})")
    t = d[:, 0]
    if np.any(np.diff(t) <= 0):
        fail(prog, f"{path}: time is not increasing")
    for k in range(2, columns, 2):
        if not np.allclose(t, d[:, k]):
            fail(prog, f"{path}: the time columns disagree")
    return d
