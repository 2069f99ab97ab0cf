"""Shared fixtures for the bakline tests"""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Import the package and the case generator from the checkout
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))

import make_cases  # noqa: E402


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    """Paths of every synthetic raw file, written once per session."""
    folder = tmp_path_factory.mktemp("cases")
    print(f"\nwriting synthetic raw files into {folder}")
    return make_cases.write_cases(folder)


@pytest.fixture
def run_folder(tmp_path, cases):
    """Copy named cases into a fresh run folder under the names a bench writes."""
    def make(**files):
        for target, case in files.items():
            (tmp_path / f"{target}.raw").write_bytes(cases[case].read_bytes())
        return tmp_path
    return make


@pytest.fixture
def cli():
    """Run python3 -m MODULE from the checkout, with no SIGNOFF_ setting but those given."""
    def run(*args, env=None, module="bakline", timeout=60):
        environment = {key: value for key, value in os.environ.items()
                       if not key.startswith("SIGNOFF_")}
        environment["PYTHONPATH"] = str(ROOT)
        environment.update(env or {})
        print(f"running python3 -m {module} {' '.join(map(str, args))}")
        result = subprocess.run([sys.executable, "-m", module, *map(str, args)], cwd=ROOT,
                                env=environment, capture_output=True, text=True, timeout=timeout)
        print(result.stdout + result.stderr)
        return result
    return run
