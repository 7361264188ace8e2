# ----------------------------------------------------------------------------
# test_crossed.py : tests of the crossed-corner summary
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from lieda import crossed

CASES = Path(__file__).resolve().parent / "cases" / "crossed"
CONFIG = CASES / "crossed.toml"
BENCHES = ["loop", "tapsel_ron"]
CORNERS = ["cold", "hot"]


@pytest.fixture
def runs(tmp_path):
    """Two corners laid out as signoff sim leaves them, both run to the end."""
    for corner in CORNERS:
        (tmp_path / f"{corner}.status").write_text("0\n")
        spec = tmp_path / corner / "spec"
        spec.mkdir(parents=True)
        shutil.copy(CASES / f"{corner}.table.md", spec / "table.md")
        for bench in BENCHES:
            run = spec / bench / corner
            run.mkdir(parents=True)
            shutil.copy(CASES / f"{corner}.{bench}.log", run / "run.log")
    return tmp_path


def row(lines, bench, corner):
    return next(line for line in lines if line[0] == bench and line[1] == corner)


# ==== Known answer ==========================================================

def test_every_value_is_shown_in_order(runs):
    lines, held = crossed.summarise(CONFIG, runs, BENCHES)
    assert held
    assert row(lines, "loop", "hot")[2] == "phase_margin_deg 62.56 / 62.56 / 60.81"
    assert row(lines, "loop", "cold")[3] == "met on the schematic"
    assert row(lines, "tapsel_ron", "cold")[2] == "ron_min_ohm 101.5, ron_max_ohm 250.2"
    assert row(lines, "tapsel_ron", "hot")[3] == "no row"
    assert len(lines) == 1 + len(CORNERS) * len(BENCHES)


def test_post_step_figures_join_the_deck_figures(runs):
    (runs / "hot" / "spec" / "loop" / "hot" / "post.log").write_text("phase_margin_deg = 58\n")
    lines, _ = crossed.summarise(CONFIG, runs, BENCHES)
    assert row(lines, "loop", "hot")[2].endswith("/ 58")


# ==== Misses, at either corner ==============================================

@pytest.mark.parametrize("corner", CORNERS)
def test_missed_row_at_one_corner_fails(runs, corner):
    table = runs / corner / "spec" / "table.md"
    table.write_text(table.read_text().replace("met on the schematic", "missed on the schematic"))
    lines, held = crossed.summarise(CONFIG, runs, BENCHES)
    assert not held
    assert row(lines, "loop", corner)[3] == "missed on the schematic"


@pytest.mark.parametrize("corner", CORNERS)
def test_failed_run_fails(runs, corner):
    (runs / f"{corner}.status").write_text("1\n")
    lines, held = crossed.summarise(CONFIG, runs, BENCHES)
    assert not held
    assert ("(signoff sim)", corner, "", "exit status 1") in lines


def test_missing_figure_fails(runs):
    (runs / "cold" / "spec" / "tapsel_ron" / "cold" / "run.log").write_text("ron_min_ohm = 101.5\n")
    lines, held = crossed.summarise(CONFIG, runs, BENCHES)
    assert not held
    assert "ron_max_ohm missing" in row(lines, "tapsel_ron", "cold")[2]


def test_bench_without_log_fails(runs):
    shutil.rmtree(runs / "hot" / "spec" / "loop")
    lines, held = crossed.summarise(CONFIG, runs, BENCHES)
    assert not held
    assert row(lines, "loop", "hot")[3].startswith("failed")


def test_row_absent_from_table_fails(runs):
    table = runs / "cold" / "spec" / "table.md"
    table.write_text("\n".join(table.read_text().splitlines()[:2]) + "\n")
    lines, held = crossed.summarise(CONFIG, runs, BENCHES)
    assert not held
    assert row(lines, "loop", "cold")[3] == "no verdict"


# ==== Missing or garbled input ==============================================

def test_missing_status_raises(runs):
    (runs / "hot.status").unlink()
    with pytest.raises(crossed.SummaryError, match="no run"):
        crossed.summarise(CONFIG, runs, BENCHES)


def test_garbled_status_raises(runs):
    (runs / "cold.status").write_text("done\n")
    with pytest.raises(crossed.SummaryError, match="not an exit status"):
        crossed.summarise(CONFIG, runs, BENCHES)


def test_missing_table_of_finished_run_raises(runs):
    (runs / "cold" / "spec" / "table.md").unlink()
    with pytest.raises(crossed.SummaryError, match="no table"):
        crossed.summarise(CONFIG, runs, BENCHES)


def test_garbled_figure_fails(runs):
    (runs / "hot" / "spec" / "loop" / "hot" / "run.log").write_text("phase_margin_deg = 6x2\n")
    lines, held = crossed.summarise(CONFIG, runs, BENCHES)
    assert not held
    assert row(lines, "loop", "hot")[3] == "failed: unreadable figure 'phase_margin_deg = 6x2'"


def test_main_exits_non_zero_on_a_miss(runs, capsys):
    assert crossed.main([str(CONFIG), str(runs), *BENCHES]) == 0
    (runs / "cold.status").write_text("1\n")
    assert crossed.main([str(CONFIG), str(runs), *BENCHES]) == 1
    assert "cold" in capsys.readouterr().out
