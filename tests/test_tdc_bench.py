import numpy as np
import pytest

from nutap.benches import tdc

VDD = 0.7
EDGE = 10e-12


def steps(t, changes, start=0):
    """A wave from level start that toggles at each time in changes, with 10 ps edges."""
    v = np.full(t.shape, float(start))
    level = start
    for when in sorted(changes):
        target = 1 - level
        ramp = np.clip((t - when) / EDGE, 0.0, 1.0)
        v = np.where(t >= when, level + (target - level) * ramp, v)
        level = target
    return v * VDD


def waves(plan, codes, done_delay=60e-12, glitch=None, drop_done=None):
    """Ideal TDC outputs for plan: each conversion's code held from DONE to 150 ps after the next FREF."""
    stop = plan.stop()
    t = np.arange(0.0, stop, 1e-12)
    fref = [edge for _, _, edge in plan.cycles] + [plan.cycles[-1][2] + plan.period]
    wave = {"fref": steps(t, [e for f in fref for e in (f, f + plan.period / 2)])}
    p_edges, n_edges = [], []
    outputs = {name: [] for name in tdc.OUTPUTS}
    initial = {f"t{i}": int(tdc.CLEARED[i]) for i in range(15)}
    for k, ((kind, dt, edge), code) in enumerate(zip(plan.cycles, codes)):
        start = edge + plan.starts[k % len(plan.starts)]
        p, n = (start, start + dt * 1e-12) if dt >= 0 else (start - dt * 1e-12, start)
        p_edges += [p, max(p, n) + tdc.RESET_AFTER]
        n_edges += [n, max(p, n) + tdc.RESET_AFTER]
        done = max(p, n) + done_delay
        clear = fref[k + 1] + 150e-12
        bits = np.array([1] * code + [0] * (15 - code))
        for i in range(15):
            if bits[i] != tdc.CLEARED[i]:
                outputs[f"t{i}"] += [done - 20e-12, clear]
        if code in (0, 15):
            outputs["range"] += [done - 20e-12, clear]
        if k != drop_done:
            outputs["done"] += [done, clear]
    wave["cmp_p"] = steps(t, p_edges)
    wave["cmp_n"] = steps(t, n_edges)
    for name in tdc.OUTPUTS:
        changes = outputs[name]
        if glitch and glitch[0] == name:
            changes = changes + [glitch[1], glitch[1] + 30e-12]
        wave[name] = steps(t, changes, initial.get(name, 0))
    return t, wave


def plan_of(dts):
    plan = tdc.Schedule(VDD)
    for dt in dts:
        plan.cycle("convert", dt)
    return plan


def test_codes_delays_and_inputs_are_read():
    plan = plan_of([-100.0, 30.0, 400.0])
    t, wave = waves(plan, [2, 9, 15])
    dt, codes, ranges, holds, delays = tdc.judge(t, wave, plan, VDD)
    assert dt == pytest.approx([-100.0, 30.0, 400.0], abs=0.5)
    assert list(codes) == [2, 9, 15]
    assert list(ranges) == [False, False, True]
    assert holds == 0
    assert delays * 1e12 == pytest.approx([60.0, 60.0, 60.0], abs=1.0)


def test_an_output_changing_after_done_is_a_hold_error():
    plan = plan_of([-100.0, 30.0])
    cycles = [edge for _, _, edge in plan.cycles]
    t, wave = waves(plan, [2, 9], glitch=("t12", cycles[1] + 3.9e-9))
    assert tdc.judge(t, wave, plan, VDD)[3] == 1


def test_a_late_clear_is_a_hold_error():
    plan = plan_of([-100.0, 30.0])
    t, wave = waves(plan, [2, 9])
    late = plan.cycles[1][2] + 0.3e-9
    wave["t3"] = np.where((t > late) & (t < late + 0.2e-9), 0.0, wave["t3"])
    assert tdc.judge(t, wave, plan, VDD)[3] == 1


def test_a_missing_done_is_a_hold_error():
    plan = plan_of([-100.0, 30.0])
    t, wave = waves(plan, [2, 9], drop_done=0)
    assert tdc.judge(t, wave, plan, VDD)[3] == 1


def test_a_level_between_rails_at_capture_fails():
    plan = plan_of([-100.0, 30.0])
    t, wave = waves(plan, [2, 9])
    capture = plan.cycles[1][2]
    wave["t8"] = np.where(np.abs(t - capture) < 0.1e-9, VDD / 2, wave["t8"])
    with pytest.raises(ValueError):
        tdc.judge(t, wave, plan, VDD)
