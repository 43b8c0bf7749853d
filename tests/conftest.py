"""Shared test fixtures"""

import contextlib
import json
import subprocess
import sys
from pathlib import Path

import pytest

CORNER = "typ_1p2V_3p3V_25C"
PROJECT = Path(__file__).resolve().parent.parent
BUILT = (PROJECT / "build" / "measurements" / CORNER / "grids.json",
         PROJECT / "build" / "lib" / f"padrate_{CORNER}.lib")


@pytest.fixture(scope="session")
def sample_build(request):
    """The sample build in build/, made by padrate build --sample where it is missing."""
    missing = [path for path in BUILT if not path.exists()]
    if missing:
        capture = request.config.pluginmanager.getplugin("capturemanager")
        shown = capture.global_and_fixture_disabled() if capture else contextlib.nullcontext()

        # the build's progress lines go straight to the terminal
        with shown:
            print(f"\n{missing[0]} is missing: running padrate build --sample", flush=True)
            done = subprocess.run([sys.executable, "-m", "padrate.cli", "build", "--sample"], cwd=PROJECT)
        if done.returncode != 0:
            pytest.exit(f"padrate build --sample exited with {done.returncode}", returncode=1)
    return PROJECT / "build"


def child_report(script, folder, *arguments, timeout=900):
    """The JSON report on the last line of a test script run as its own process, which holds its own ngspice
    session, with the folder and any further arguments as its own."""
    result = subprocess.run([sys.executable, str(script), str(folder), *map(str, arguments)], capture_output=True,
                            text=True, timeout=timeout)
    lines = result.stdout.strip().splitlines()
    assert result.returncode == 0 and lines, f"child failed ({result.returncode}): {result.stderr[-2000:]}"
    return json.loads(lines[-1])
