# ----------------------------------------------------------------------------
# test_ngspice.py : figures read from ngspice logs
# ----------------------------------------------------------------------------

import pytest

from lieda.ngspice import SimulationError, parse_figures


@pytest.mark.parametrize("log, message", [
    ("ron_min_ohm = 41.6\n", "missing"),
    ("ron_min_ohm = 41.6\nron_max_ohm = nan\n", "not finite"),
    ("ron_min_ohm = 41.6\nron_max_ohm = 4x1\n", "unreadable"),
    ("Error: unknown subckt: xpath\nron_min_ohm = 41.6\nron_max_ohm = 86\n", "reported"),
])
def test_garbled_ngspice_log_raises(log, message):
    with pytest.raises(SimulationError, match=message):
        parse_figures(log, ["ron_min_ohm", "ron_max_ohm"], "tapsel")


def test_clean_log_reads():
    figures = parse_figures("Note: run\nron_min_ohm = 41.6\nron_max_ohm = 86\n",
                                 ["ron_min_ohm", "ron_max_ohm"], "tapsel")
    assert figures == {"ron_min_ohm": 41.6, "ron_max_ohm": 86.0}
