from pathlib import Path

import pytest

from nutap import devices

CELLS = Path(__file__).parent / "cases" / "devices_cells.sp"

DECK = """nine transistors and a title that starts like a device
vdd vdd 0 0.7
xbuf vdd 0 a b buffer
xinv vdd 0 b c inverter m=1
Nload c_load c 0 0 nmos_rvt l=21n nfin=4
Rsource a s 50
"""


def test_count_expands_every_level():
    assert devices.transistors(DECK, CELLS) == 5 + 2 + 1


def test_subcircuit_in_the_deck_counts():
    deck = DECK + ".subckt pair VDD VSS A\nN1 A A VSS VSS nmos_rvt l=21n nfin=1\nN2 A A VSS VSS nmos_rvt l=21n nfin=1\n.ends pair\nxpair vdd 0 c pair\n"
    assert devices.transistors(deck, CELLS) == 8 + 2


def test_title_line_is_not_a_device():
    assert devices.transistors("N1 title\nxinv vdd 0 a b inverter\n", CELLS) == 2


def test_undefined_cell_fails():
    with pytest.raises(ValueError):
        devices.transistors(DECK + "xdff vdd 0 ck d q DFFHQNx1_ASAP7_75t_R\n", CELLS)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        devices.transistors(DECK, tmp_path / "cells.spice")
