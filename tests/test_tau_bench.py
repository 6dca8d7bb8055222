import re

import numpy as np

from nutap.benches import tau

LEAVES = """.subckt tau_register VDD VSS VC SWD
Nsw0 a0 g0 VSS VSS nmos_rvt l=21n nfin=24 $ switch
Ru0 VC a0 {100k*res_scale}
.ends tau_register
.subckt tau_slicer VDD VSS VC CMP
NIs1p s1 VC VDD VDD pmos_rvt l=21n nfin=1
NIs1n s1 VC VSS VSS nmos_rvt l=21n nfin=1
.ends tau_slicer
"""

PARENT = """.subckt tau VDD VSS VC_P VC_N CMP_P CMP_N
xregp VDD VSS vc_p swd_p
+ tau_register
xregn VDD VSS vc_n swd_n tau_register
xslicep VDD VSS vc_p CMP_P tau_slicer
.ends tau
"""


def draws(text, name):
    block = re.search(rf"(?ms)^\.subckt {name}\b.*?^\.ends", text).group(0)
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", block)]


def test_each_instance_has_its_own_draws():
    text = tau.mismatched(LEAVES, PARENT, 3, 0.015, 0.005)
    p, n = draws(text, "tau_register_xregp_3"), draws(text, "tau_register_xregn_3")
    assert len(p) == len(n) == 1 and p != n
    assert "xregp VDD VSS vc_p swd_p tau_register_xregp_3" in text
    assert ".subckt tau_3 " in text and ".ends tau_3" in text
    assert re.search(r"Ru0 VC a0 \{100k\*res_scale\*1\.00\d+|Ru0 VC a0 \{100k\*res_scale\*0\.99\d+", text)


def test_draws_repeat_per_seed_and_vanish_at_seed_zero():
    assert tau.mismatched(LEAVES, PARENT, 2, 0.015, 0.005) == tau.mismatched(LEAVES, PARENT, 2, 0.015, 0.005)
    assert tau.mismatched(LEAVES, PARENT, 2, 0.015, 0.005) != tau.mismatched(LEAVES, PARENT, 4, 0.015, 0.005)
    nominal = tau.mismatched(LEAVES, PARENT, 0, 0.015, 0.005)
    assert all(value == 0 for value in draws(nominal, "tau_slicer_xslicep_0"))


def test_draws_have_the_corner_sigma():
    block = ".subckt tau_slicer A\n" + "N1 a b c d nmos_rvt l=21n nfin=1\n" * 2000 + ".ends tau_slicer"
    text = tau.drawn(block, "tau_slicer", "copy", np.random.default_rng(5), 0.015, 0.005)
    values = [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]
    assert len(values) == 2000
    assert 0.013 < np.std(values) < 0.017 and abs(np.mean(values)) < 0.002


def test_transistor_count_follows_instances():
    assert tau.transistors(LEAVES + PARENT) == 2 * 1 + 2


def test_lead_code_stays_in_range():
    assert tau.lead_code(40, 0) == 40 and tau.lead_code(40, 7) == 37
    assert tau.lead_code(1, 7) == 0 and tau.lead_code(70, 0) == 63
