import os
import subprocess
import sys


def outputs_under_hash_seeds(script, seeds=("0", "7", "4242")):
    """What a Python script prints under each hash seed, as a set: one member when the order never depends on it."""
    outputs = set()
    for seed in seeds:
        environment = dict(os.environ, PYTHONHASHSEED=seed)
        result = subprocess.run([sys.executable, "-c", script], env=environment, capture_output=True, text=True,
                                check=True)
        outputs.add(result.stdout)
    return outputs
