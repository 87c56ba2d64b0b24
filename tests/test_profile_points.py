import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import profile_points  # noqa: E402
from tools.profile_points import ProfileError  # noqa: E402


def test_edges_interpolated_both_ways():
    time_s = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 0.0, 1.8, 1.8, 0.0])
    assert np.allclose(profile_points.edges(time_s, values, 0.9), [1.5, 3.5])


def test_points_go_to_the_latest_edge_in_the_window():
    time_s = np.array([0.0, 10e-9, 12e-9, 15e-9, 50e-9, 61e-9, 100e-9])
    counts = profile_points.attribute(time_s, [("CLK", [9e-9]), ("E1", [11e-9, 60e-9])], window_s=20e-9)
    assert counts == {"CLK": 1, "E1": 3, "between": 3}


def test_events_in_either_order():
    time_s = np.linspace(0, 100e-9, 101)
    first = profile_points.attribute(time_s, [("A", [10.5e-9]), ("B", [50.5e-9])], window_s=20e-9)
    second = profile_points.attribute(time_s, [("B", [50.5e-9]), ("A", [10.5e-9])], window_s=20e-9)
    assert first == second
    assert first["A"] == 20 and first["B"] == 20 and first["between"] == 61


def test_missing_rusage_fails():
    with pytest.raises(ProfileError):
        profile_points.rusage("Transient iterations = 10\nAccepted timepoints = 5\n")


def test_rusage_read():
    text = ("Transient iterations = 266824\nAccepted timepoints = 56166\nRejected timepoints = 23342\n"
            "Total analysis time (seconds) = 718.338\n")
    assert profile_points.rusage(text)["Transient iterations"] == 266824


def test_missing_deck_fails(tmp_path):
    with pytest.raises(ProfileError):
        profile_points.rerun(tmp_path / "nothing", tmp_path)
