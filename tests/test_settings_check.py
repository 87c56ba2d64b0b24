import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import settings_check  # noqa: E402

DECK = """* run at tt
.option seed=1 method=gear reltol=1e-4
.include cells.spice
.control
tran 1n 4u
meas tran vh_01 find v(vh) at=1.995u
.endc
"""


def source_folder(tmp_path, deck):
    # The layout of a signoff run folder: OUT/spice/.spiceinit and OUT/spec/core/CORNER/run.sp.
    source = tmp_path / "signoff" / "spec" / "core" / "tt"
    source.mkdir(parents=True)
    (source / "run.sp").write_text(deck)
    (source / "cells.spice").write_text("* cells\n")
    (tmp_path / "signoff" / "spice").mkdir()
    (tmp_path / "signoff" / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    return source


def test_variant_changes_only_options_and_step(tmp_path):
    source = source_folder(tmp_path, DECK)
    folder = tmp_path / "tt" / "s1"
    settings_check.variant(source, folder, "method=gear reltol=5e-5 bypass=1", "tran 0.1n 4u 0 0.1n")
    deck = (folder / "run.sp").read_text()
    assert ".option seed=1 method=gear reltol=5e-5 bypass=1\n" in deck
    assert "tran 0.1n 4u 0 0.1n\n" in deck
    assert "reltol=1e-4" not in deck and "tran 1n 4u" not in deck
    assert "meas tran vh_01 find v(vh) at=1.995u" in deck
    assert (folder / "cells.spice").exists() and (folder / ".spiceinit").exists()


def test_deck_without_the_step_line_fails(tmp_path):
    source = source_folder(tmp_path, DECK.replace("tran 1n 4u", "tran 1n 5u"))
    with pytest.raises(SystemExit, match="tran 1n 4u"):
        settings_check.variant(source, tmp_path / "out", "method=gear", "tran 0.1n 4u")


def test_signoff_setting_is_the_configurations():
    assert settings_check.SETTINGS[settings_check.SIGNOFF_SETTING][0] == settings_check.signoff_options()


def test_only_a_complete_run_of_the_same_deck_is_kept(tmp_path):
    source = source_folder(tmp_path, DECK)
    folder = tmp_path / "tt" / "s1"
    settings_check.variant(source, folder, "method=gear reltol=5e-5", "tran 1n 4u")
    deck = settings_check.deck_text(source, "method=gear reltol=5e-5", "tran 1n 4u")
    assert not settings_check.finished(folder, deck)  # no log yet
    (folder / "run.log").write_text("vh_01 = 0.8\n")
    assert not settings_check.finished(folder, deck)  # cut short
    (folder / "run.log").write_text("vh_01 = 0.8\nbench_complete = 1\n")
    assert settings_check.finished(folder, deck)
    other = settings_check.deck_text(source, "method=gear reltol=1e-4", "tran 1n 4u")
    assert not settings_check.finished(folder, other)


def test_a_kept_run_reads_held_outputs_and_iterations(tmp_path):
    log = "vh_01 = 1.1\nvh_02 = 0.8\nvh_03 = 0.4\nbench_complete = 1\nTransient iterations = 34505\n"
    (tmp_path / "run.log").write_text(log)
    held, iterations = settings_check.run(tmp_path, reuse=True)
    assert held == [1.1, 0.8, 0.4] and iterations == 34505
    (tmp_path / "run.log").write_text(log.replace("Transient iterations = 34505\n", ""))
    with pytest.raises(SystemExit, match="iteration count"):
        settings_check.run(tmp_path, reuse=True)
