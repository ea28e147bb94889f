"""The scripts of bench/, loaded for their tests."""

import importlib.util
from pathlib import Path

BENCH = Path(__file__).parents[1] / "bench"


def load(name: str):
    # bench/ is no package, so each script is loaded from its path, under a name
    # that hides no package (bench/liberty.py would hide liberty-parser's)
    spec = importlib.util.spec_from_file_location(f"bench_{name}", BENCH / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
