import os
import subprocess
import sys
from pathlib import Path

SOURCE = Path(__file__).resolve().parents[1] / "src"


def outputs_under_hash_seeds(script, seeds=("0", "7", "4242")):
    """What a Python script prints under each hash seed, as a set: one member when the order never depends on it."""
    outputs = set()
    for seed in seeds:
        # The child imports this checkout's package even where boltcell is not installed.
        path = os.pathsep.join(filter(None, [str(SOURCE), os.environ.get("PYTHONPATH")]))
        environment = dict(os.environ, PYTHONHASHSEED=seed, PYTHONPATH=path)
        result = subprocess.run([sys.executable, "-c", script], env=environment, capture_output=True, text=True,
                                check=True)
        outputs.add(result.stdout)
    return outputs
