"""Reading the specification"""

import pytest

from padrate import spec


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
    with pytest.raises(spec.SpecError, match="missing"):
        spec.timing(tmp_path)


def test_garbled_file_fails(tmp_path):
    print("an accuracy.toml that is not TOML")
    (tmp_path / "accuracy.toml").write_text("[timing\nunseen_pct = 5\n")
    with pytest.raises(spec.SpecError):
        spec.timing(tmp_path)


def test_missing_section_fails(tmp_path):
    print("an accuracy.toml without [timing]")
    (tmp_path / "accuracy.toml").write_text("[current]\nunseen_pct = 5\n")
    with pytest.raises(spec.SpecError, match=r"no \[timing\]"):
        spec.timing(tmp_path)
