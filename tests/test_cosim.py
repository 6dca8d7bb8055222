import numpy as np
import pytest

from nutap import cosim

VDD = 0.7
PERIOD = 4e-9
STEP = 5e-12
DELAY = 50e-12
LEAD = 0.4e-9


def trace(cycles=8, step_at=4, answer_at=4):
    rows = []
    for index in range(cycles):
        rows.append({"cycle": index + 1, "d": 11 if index == step_at else 8, "range": 0, "valid": 1,
                     "early": int(index == 6), "late": int(index == 3), "count": (16 * index + 7) % 256,
                     "band": 37, "nr": index % 8, "nc": 3 * index, "seldly": int(index % 8 < 5), "lead": 22,
                     "lead_base": 22, "searching": 0, "locked": 0, "fine": 598 if index >= answer_at else 600,
                     "rstn": int(index >= 1), "status": (1 << 1) if index >= 2 else 0})
    return rows


def held(time, change, levels):
    index = np.clip(np.searchsorted(change, time, side="right") - 1, 0, len(levels) - 1)
    return np.asarray(levels, dtype=float)[index]


def waves(rows, swap=None, between=None):
    """Node voltages that agree with the rows: tdc and tau inputs held around each fref edge, COUNT around
    each ckr edge, outputs moving DELAY after the ckr edge. between maps a row index to a thermometer code
    that the t nodes take after that row's fref edge and before its ckr edge."""
    time = np.arange(0, (len(rows) + 1) * PERIOD, STEP)
    edges = PERIOD / 2 + PERIOD * np.arange(len(rows))
    result = {}
    for name, origin in (("ckr", edges), ("fref", edges - LEAD)):
        rising = np.repeat(origin, 2) + np.tile([-STEP / 2, STEP / 2], len(rows))
        falling = rising + PERIOD / 2
        result[name] = np.interp(time, np.sort(np.concatenate([rising, falling])), np.tile([0.0, VDD, VDD, 0.0], len(rows)))
    result["porn"] = np.full(time.size, VDD)
    result["porn"][time < PERIOD / 4] = 0.0

    captured = {"t": [(1 << row["d"]) - 1 for row in rows], "range": [row["range"] for row in rows],
                "done": [row["valid"] for row in rows], "early": [row["early"] for row in rows],
                "late": [row["late"] for row in rows]}
    for name, width in cosim.CAPTURED_BUSES.items():
        for bit in range(width):
            node = name if width == 1 else f"{name}{bit}"
            result[node] = held(time, edges - LEAD - PERIOD / 2, [VDD * ((value >> bit) & 1) for value in captured[name]])
    if between:
        for index, code in between.items():
            window = (time > edges[index] - LEAD / 2) & (time < edges[index] + LEAD)
            for bit in range(15):
                result[f"t{bit}"][window] = VDD * ((((1 << code) - 1) >> bit) & 1)
    for buses, offset in ((cosim.SAMPLED_BUSES, -PERIOD / 2), (cosim.OUTPUT_BUSES, DELAY)):
        for name, width in buses.items():
            for bit in range(width):
                node = name if width == 1 else f"{name}{bit}"
                result[node] = held(time, edges + offset, [VDD * ((row[name] >> bit) & 1) for row in rows])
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


def test_step_before_the_loop_runs_is_not_the_step():
    rows = trace(step_at=1, answer_at=5)
    rows[4]["d"] = 12
    time, nodes = waves(rows)
    assert cosim.compare(time, nodes, rows, VDD)["latency_cycles"] == 1


def test_inputs_are_read_at_fref_not_at_ckr():
    rows = trace()
    time, nodes = waves(rows, between={3: 13})
    assert cosim.compare(time, nodes, rows, VDD)["mismatches"] == 0
    rows[3]["d"] = 13
    assert cosim.compare(time, nodes, rows, VDD)["per_bus"]["d"] == 1


def test_thermometer_with_a_bubble_reads_as_its_ones():
    rows = trace()
    time, nodes = waves(rows)
    window = time > 4.6 * PERIOD
    nodes["t7"][window], nodes["t8"][window] = 0.0, VDD
    assert cosim.compare(time, nodes, rows, VDD)["per_bus"]["d"] == 0
    nodes["t7"][window] = VDD
    assert cosim.compare(time, nodes, rows, VDD)["per_bus"]["d"] > 0


@pytest.mark.parametrize("swap", [("fine2", "fine3"), ("done", "early"), ("late", "range"), ("count4", "count5"),
                                  ("nr0", "nr1"), ("lead0", "lead1")])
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
    time, nodes = waves(rows)
    del nodes["t14"]
    with pytest.raises(ValueError):
        cosim.compare(time, nodes, rows, VDD)


def test_mid_level_at_a_sample_fails():
    rows = trace()
    time, nodes = waves(rows)
    nodes["band2"] = np.full(time.size, VDD / 2)
    with pytest.raises(ValueError):
        cosim.compare(time, nodes, rows, VDD)


def test_reset_never_released_fails():
    rows = trace()
    time, nodes = waves(rows)
    nodes["porn"] = np.zeros(time.size)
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
    assert cosim.options({"LEAD_SLOPE": -4, "LEAD_SEARCH": 0}) == ["-GLEAD_SLOPE=-4", "-GLEAD_SEARCH=0"]
    assert cosim.options({"START_HOLD_CYCLES": 1}) == ["-GSTART_HOLD_CYCLES=1"]
    for bad in ({"BAND": 3}, {"BAND_PRESET": 64}, {"FINE_PRESET": 12.5}, {"LEAD_SLOPE": 128},
                {"LEAD_SLOPE": -129}, {"LEAD_SEARCH": 2}, {"LEAD_PRESET": -1}, {"FCW": "16"},
                {"START_HOLD_CYCLES": 0}, {"START_HOLD_CYCLES": 8}):
        with pytest.raises(ValueError):
            cosim.options(bad)
