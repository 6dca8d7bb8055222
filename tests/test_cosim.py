import numpy as np
import pytest

from nutap import cosim

VDD = 0.7
PERIOD = 4e-9
STEP = 5e-12
DELAY = 50e-12


def trace(cycles=8, step_at=4, answer_at=4):
    rows = []
    for index in range(cycles):
        rows.append({"cycle": index + 1, "d": 11 if index == step_at else 8, "range": 0, "valid": 1,
                     "par": index % 2, "count": (16 * index + 7) % 256, "band": 37, "nr": index % 8,
                     "nc": 3 * index, "seldly": int(index % 8 < 5), "lead": 22, "locked": 0,
                     "fine": 598 if index >= answer_at else 600, "rstn": int(index >= 1),
                     "status": (1 << 8) if index == 6 else 0})
    return rows


def waves(rows, swap=None):
    """Node voltages that agree with the rows: inputs held around each edge, outputs moving DELAY after it."""
    time = np.arange(0, (len(rows) + 1) * PERIOD, STEP)
    edges = PERIOD / 2 + PERIOD * np.arange(len(rows))
    rising = np.repeat(edges, 2) + np.tile([-STEP / 2, STEP / 2], len(rows))
    falling = rising + PERIOD / 2
    corners = np.sort(np.concatenate([rising, falling]))
    levels = np.tile([0.0, VDD, VDD, 0.0], len(rows))
    result = {"ckr": np.interp(time, corners, levels), "porn": np.full(time.size, VDD)}
    for buses, offset in ((cosim.INPUT_BUSES, -PERIOD / 2), (cosim.OUTPUT_BUSES, DELAY)):
        for name, width in buses.items():
            for bit in range(width):
                node = name if width == 1 else f"{name}{bit}"
                levels = []
                for row in rows:
                    value = (row["status"] >> cosim.STATUS_BITS[name]) & 1 if name in cosim.STATUS_BITS else row[name]
                    levels.append(VDD * ((value >> bit) & 1))
                change = edges + offset
                index = np.clip(np.searchsorted(change, time, side="right") - 1, 0, len(rows) - 1)
                result[node] = np.array(levels)[index]
    if swap:
        first, second = swap
        result[first], result[second] = result[second], result[first]
    return time, result


def test_matching_run_has_no_mismatch_and_zero_latency():
    rows = trace()
    time, nodes = waves(rows)
    result = cosim.compare(time, nodes, rows, VDD)
    assert result["mismatches"] == 0
    assert result["latency_cycles"] == 0
    assert result["fine_delay_ps"] == pytest.approx(DELAY * 1e12, abs=STEP * 1e12)


def test_late_answer_counts_one_cycle():
    rows = trace(answer_at=5)
    time, nodes = waves(rows)
    assert cosim.compare(time, nodes, rows, VDD)["latency_cycles"] == 1


@pytest.mark.parametrize("swap", [("fine2", "fine3"), ("d1", "d2"), ("count4", "count5"), ("nr0", "nr1")])
def test_swapped_bits_are_caught(swap):
    rows = trace()
    time, nodes = waves(rows, swap=swap)
    assert cosim.compare(time, nodes, rows, VDD)["mismatches"] > 0


def test_missing_node_fails():
    rows = trace()
    time, nodes = waves(rows)
    del nodes["lead3"]
    with pytest.raises(ValueError):
        cosim.compare(time, nodes, rows, VDD)


def test_mid_level_at_a_sample_fails():
    rows = trace()
    time, nodes = waves(rows)
    nodes["band2"] = np.full(time.size, VDD / 2)
    with pytest.raises(ValueError):
        cosim.compare(time, nodes, rows, VDD)


def test_gains_round_to_their_registers():
    assert cosim.gains(0.56, 0.008) == {"ALPHA": 2294, "RHO": 524}
    with pytest.raises(ValueError):
        cosim.gains(16.0, 0.008)
    with pytest.raises(ValueError):
        cosim.gains(0.56, 0.0)


def test_nc_table_packs_signed_entries():
    assert cosim.nc_table([1] + [0] * 14 + [-1]) == 1 + (0xFF << 120)
    with pytest.raises(ValueError):
        cosim.nc_table([0] * 15)


def test_options_check_names_and_widths():
    assert cosim.options({"FCW": 1048768, "NC_TABLE": 255}) == ["-GFCW=1048768", "-GNC_TABLE=128'hff"]
    with pytest.raises(ValueError):
        cosim.options({"BAND": 3})
    with pytest.raises(ValueError):
        cosim.options({"BAND_PRESET": 64})
    with pytest.raises(ValueError):
        cosim.options({"FINE_PRESET": 12.5})
