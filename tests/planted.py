"""A copy of one project file with a planted bug applied, loaded as a module."""

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def patched_module(relative, patch, folder, name):
    copy = Path(folder) / relative
    copy.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / relative, copy)
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / patch)],
                   cwd=folder, check=True)
    spec = importlib.util.spec_from_file_location(name, copy)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    try:
        spec.loader.exec_module(module)
    finally:
        del sys.modules[name]
    return module
