"""Reading the specification"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from padrate import spec

PROJECT = Path(__file__).resolve().parent.parent

# Broken copies: file, line of the project's file, its replacement, and the message's tail
BROKEN = [
    ("accuracy", "kit_median_plain_pct = 25\n", "", "[timing] kit_median_plain_pct is missing"),
    ("accuracy", "unseen_ma = 0.05\n", 'unseen_ma = "0.05x"\n', "[current] unseen_ma is not a number ('0.05x')"),
    ("em", "activation_energy_ev = 0.9\n", "", "[temperature] activation_energy_ev is missing"),
    ("em", "activation_energy_ev = 0.9\n", 'activation_energy_ev = "0.9x"\n',
     "[temperature] activation_energy_ev is not a number ('0.9x')"),
    ("em", "current_exponent = 2\n", "current_exponent = true\n",
     "[temperature] current_exponent is not a number (True)"),
    ("em", "model_range_c = [-40, 125]\n", "model_range_c = [125, -40]\n",
     "[temperature] model_range_c is not a rising pair of numbers ([125, -40])"),
    ("em", "[liberty]\n", "[liberty_c]\n", "[liberty] is missing"),
]


def broken_copy(root, name, line, replacement):
    """The project's spec/ under root, with one line of one file replaced."""
    folder = root / "spec"
    shutil.copytree(PROJECT / "spec", folder)
    path = folder / f"{name}.toml"
    text = path.read_text()
    assert text.count(line) == 1, f"{line!r} is not one line of spec/{name}.toml"
    path.write_text(text.replace(line, replacement))
    return folder


def one_line_run(module, root, *arguments):
    """The stderr line of a padrate module run as a command with root as its folder, which must fail."""
    environment = dict(os.environ, PYTHONPATH=str(PROJECT))
    done = subprocess.run([sys.executable, "-m", module, *arguments], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=120)
    print(f"exit {done.returncode}: {done.stderr.strip()}")
    assert done.returncode != 0
    assert "Traceback" not in done.stderr
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1, done.stderr
    return lines[0]


def test_timing_bounds_of_the_project():
    print("spec/accuracy.toml [timing] as the project holds it")
    bounds = spec.timing()
    assert bounds["unseen_pct"] == 5 and bounds["unseen_ps"] == 2


def test_em_temperature_axis_of_the_project():
    print("spec/em.toml: the temperature axis runs from -40 to 150 C")
    axis = spec.em()["axes"]["temperature_c"]
    assert axis[0] == -40 and axis[-1] == 150 and axis == sorted(axis)


def test_missing_file_fails(tmp_path):
    print("a specification folder without accuracy.toml")
    with pytest.raises(spec.SpecError) as caught:
        spec.timing(tmp_path)
    assert str(caught.value) == f"{tmp_path / 'accuracy.toml'} is missing"


def test_missing_em_file_fails(tmp_path):
    print("a specification folder with accuracy.toml alone")
    shutil.copy(PROJECT / "spec" / "accuracy.toml", tmp_path)
    with pytest.raises(spec.SpecError) as caught:
        spec.check(tmp_path)
    assert str(caught.value) == f"{tmp_path / 'em.toml'} is missing"


def test_garbled_file_fails(tmp_path):
    print("an accuracy.toml that is not TOML")
    (tmp_path / "accuracy.toml").write_text("[timing\nunseen_pct = 5\n")
    with pytest.raises(spec.SpecError) as caught:
        spec.timing(tmp_path)
    message = str(caught.value)
    assert message.startswith(f"{tmp_path / 'accuracy.toml'}: ") and "line 1" in message and "\n" not in message


def test_undecodable_file_fails(tmp_path):
    print("an em.toml that is not UTF-8")
    shutil.copy(PROJECT / "spec" / "accuracy.toml", tmp_path)
    (tmp_path / "em.toml").write_bytes(b"[temperature]\nreference_c = 105 \xff\n")
    with pytest.raises(spec.SpecError) as caught:
        spec.check(tmp_path)
    assert str(caught.value).startswith(f"{tmp_path / 'em.toml'}: ") and "\n" not in str(caught.value)


def test_missing_section_fails(tmp_path):
    print("an accuracy.toml without [timing]")
    (tmp_path / "accuracy.toml").write_text("[current]\nunseen_pct = 5\n")
    with pytest.raises(spec.SpecError, match=r"accuracy\.toml: \[timing\] is missing$"):
        spec.timing(tmp_path)


def test_project_files_pass():
    print("spec/accuracy.toml and spec/em.toml hold every key that padrate reads")
    spec.check(PROJECT / "spec")
    for name, sections in spec.KEYS.items():
        table = spec.read(name, PROJECT / "spec")
        assert all(set(keys) <= set(table[part]) for part, keys in sections.items())


@pytest.mark.parametrize("name, line, replacement, tail", BROKEN, ids=[case[-1] for case in BROKEN])
def test_broken_key_fails_in_one_line(tmp_path, name, line, replacement, tail):
    print(f"spec/{name}.toml: {tail}")
    folder = broken_copy(tmp_path, name, line, replacement)
    with pytest.raises(spec.SpecError) as caught:
        spec.check(folder)
    assert str(caught.value) == f"{folder / name}.toml: {tail}"


def test_write_stops_on_a_missing_key(tmp_path):
    print("padrate write in a root whose spec/accuracy.toml lacks kit_median_plain_pct")
    broken_copy(tmp_path, "accuracy", "kit_median_plain_pct = 25\n", "")
    line = one_line_run("padrate.cli", tmp_path, "write", "--root", str(tmp_path / "build"))
    assert line == "padrate: spec/accuracy.toml: [timing] kit_median_plain_pct is missing"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["spec"]


def test_limits_stops_on_a_garbled_value(tmp_path):
    print("python3 -m padrate.limits in a root whose spec/em.toml holds a string activation energy")
    broken_copy(tmp_path, "em", "activation_energy_ev = 0.9\n", 'activation_energy_ev = "0.9x"\n')
    line = one_line_run("padrate.limits", tmp_path)
    assert line == "padrate: spec/em.toml: [temperature] activation_energy_ev is not a number ('0.9x')"
