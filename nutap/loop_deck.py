import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "circuits", ROOT / "benches")

REFERENCE_PERIOD = 4e-9
FINE_BITS = 10
TDC_TAPS = 15


def bus(name, width):
    return " ".join(f"{name}{bit}" for bit in range(width))


TAU_CODES = f"{bus('nr', 3)} {bus('nc', 8)} seldly {bus('lead', 6)}"
TDC_OUT = f"{bus('t', TDC_TAPS)} range done"
LOGIC_PINS = (f"porn ckr fref {TDC_OUT} early late {bus('count', 8)} rstn {bus('band', 6)} {bus('fine', FINE_BITS)} "
              f"{TAU_CODES} locked")
RING_START = ("p1", "n1", "p2", "n2", "p3", "n3", "p4", "n4")

HEAD = """\
.include loop_setup.sp

* ip supply, and the logic's drivers and the serializer load apart
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* reference from a 50 ohm source with 50 ps edges
vref fref_source 0 pulse(0 {vdd} {fref_delay} 50p 50p 1.95n 4n)
rref fref_source fref_in 50

* power-on reset of the logic
vpor por_source 0 pwl(0 0 {por_release} 0 {por_release + 50p} {vdd})
rpor por_source porn 1k
"""

LOGIC = f"""\
xlogic vddl 0 {LOGIC_PINS} logic_cosim
"""

# the bridges sample CKR and LOCKED, and the chain's output rises once LOCKED has been seen high at
# eight CKR edges in a row, which stops the settling run
LOCK_WATCH = """\
* lock watch
awatch [ckr locked] [watch_ckr watch_locked] watch_sample
.model watch_sample adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
""" + "".join(
    f"aheld{index} {'watch_locked' if index == 0 else f'held{index - 1}'} watch_ckr null null held{index} null watch_flop\n"
    for index in range(8)) + """\
.model watch_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
aheld [held0 held1 held2 held3 held4 held5 held6 held7] lock_held_digital watch_and
.model watch_and d_and(rise_delay=1p fall_delay=1p)
aheld_out [lock_held_digital] [lock_held] watch_out
.model watch_out dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)
"""

OSCILLATOR = """\
* oscillator, FINE read at the logic's pins and weighted, frequency from the dco bench's fit
afine [{fine}] [{bits}] fine_sample
.model fine_sample adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p)
{weights}
* the control holds the preset code until the pins have settled, so the phase from time zero is known
vhand hand_source 0 pwl(0 0 {{oscillator_start}} 0 {{oscillator_start + 20p}} 1)
bcontrol fine_control 0 v = {{fine_preset}} + v(hand_source) * ({sum} - {{fine_preset}})
aoscillator fine_control ckv_free oscillator
venable enable_source 0 pwl(0 0 {{oscillator_start}} 0 {{oscillator_start + 20p}} {{vdd}})
aenable [enable_source] [enable] fine_sample
agate [ckv_free enable] ckv_digital oscillator_gate
.model oscillator_gate d_and(rise_delay=1p fall_delay=1p)
adrive [ckv_digital] [ckv] oscillator_drive
* 10 ps ramps give the 8 ps edges (10 to 90%) of the ring's CKV buffer
.model oscillator_drive dac_bridge(out_low=0 out_high={{vdd}} t_rise=10p t_fall=10p)

* counter of CKV edges, latched on the first CKV falling edge after CKR rises like the counter block
ackr [ckr] [ckr_digital] fine_sample
ahigh toggle_enable counter_high
.model counter_high d_pullup
ackv_fall ckv_digital ckv_fall counter_inverter
.model counter_inverter d_inverter(rise_delay=1p fall_delay=1p)
astrobe ckr_digital ckv_fall null null strobe null counter_flop
{toggles}
.model counter_toggle d_tff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
{latches}
.model counter_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
acount [{latched}] [{count}] counter_drive
.model counter_drive dac_bridge(out_low=0 out_high={{vdd}} t_rise=15p t_fall=15p)
"""


def oscillator_lines():
    weights = []
    for bit in range(FINE_BITS):
        weights.append(f"aweight{bit} [fine_bit{bit}] [fine_weight{bit}] fine_weight{bit}")
        weights.append(f".model fine_weight{bit} dac_bridge(out_low=0 out_high={1 << bit} t_rise=1p t_fall=1p)")
    toggles = [f"atoggle{bit} toggle_enable {'ckv_digital' if bit == 0 else f'bit{bit - 1}_n'} null null bit{bit} bit{bit}_n"
               " counter_toggle" for bit in range(8)]
    latches = [f"alatch{bit} bit{bit} strobe null null count_d{bit} null counter_flop" for bit in range(8)]
    return OSCILLATOR.format(
        fine=bus("fine", FINE_BITS), bits=bus("fine_bit", FINE_BITS), weights="\n".join(weights),
        sum=" + ".join(f"v(fine_weight{bit})" for bit in range(FINE_BITS)), toggles="\n".join(toggles),
        latches="\n".join(latches), latched=bus("count_d", 8), count=bus("count", 8))


# no .meas: in batch mode a deck with .meas runs its analysis a second time after the control block. The
# charge tolerance is the tau bench's: at the default 1e-14 the TAU stopped with timestep too small.
def analysis(saved):
    return f"""
.options klu method=gear maxord=2 abstol=1e-10 rshunt=1e12 chgtol=1e-16
.save {saved}
.tran {{time_step}} {{stop_time}} 0 {{time_step}} uic

* d_cosim and the bridges ask for trtol 1, the analog blocks run with 7
.control
set xtrtol=7
set wr_singlescale
"""


def settle_deck():
    """Settling run: refbuf, tau and tdc on transistors, behavioural oscillator and counter."""
    return "\n".join([
        "nutap loop settling run, behavioural oscillator and counter",
        HEAD,
        oscillator_lines(),
        "* blocks on transistors",
        "xrefbuf vdd 0 fref_in ckv fref ckr refbuf",
        f"xtau vdd 0 rstn ckv fref {TAU_CODES} done cmp_p cmp_n early late tau",
        f"xtdc vdd 0 rstn cmp_p cmp_n fref {TDC_OUT} tdc",
        *[f"cw_{net} {net} 0 {{wire_cap}}" for net in ("ckv", "fref", "ckr", "done", "cmp_p", "cmp_n")],
        "",
        LOGIC,
        LOCK_WATCH,
        analysis("v(ckv) v(fref) v(lock_held)"),
        "stop when v(lock_held) > 0.5",
        "run",
        "wrdata loop_edges.txt v(ckv) v(fref)",
        "rusage all",
        ".endc",
        ".end",
    ])


def transistor_deck():
    """Transistor run: every block on transistors, ring started from its running state."""
    ring = " ".join(f"v(xtop.xdco.{node})={{{'vdd' if index % 4 in (1, 2) else '0'}}}"
                    for index, node in enumerate(RING_START))
    return "\n".join([
        "nutap loop transistor run",
        HEAD,
        f"xtop vdd 0 fref_in ckout ckr fref {TDC_OUT} {bus('count', 8)} early late rstn {bus('band', 6)} "
        f"{bus('fine', FINE_BITS)} {TAU_CODES} nutap_top",
        "xload vddl 0 ckout serializer_load",
        "",
        LOGIC,
        "* the ring is kicked from its stopped state and runs for a few ns before the first FREF edge",
        f".ic {ring} v(xtop.xdco.vddr)={{vdd}} v(xtop.xdco.vssr)=0",
        analysis("i(vdd) v(xtop.ckv) v(fref)"),
        "run",
        "wrdata loop_edges.txt v(xtop.ckv) v(fref) i(vdd)",
        "rusage all",
        ".endc",
        ".end",
    ])


def subcircuits(text):
    """{name: body lines} for every .subckt in text, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends\b", text):
        found[match.group(1).lower()] = match.group(2).split("\n")
    return found


def instance_cell(line):
    """Subcircuit named by an X line, or None."""
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 2 or not words[0].lower().startswith("x"):
        return None
    return words[-1].lower()


def is_transistor(line):
    return bool(re.match(r"(?i)^[nm]\S*\s.*\b[np]mos_\w+", line.strip()))


def transistors(cell, cells, seen=()):
    """Transistors in one instance of cell, with its children expanded."""
    if cell not in cells:
        raise ValueError(f"subcircuit {cell} is not defined")
    if cell in seen:
        raise ValueError(f"subcircuit {cell} instantiates itself")
    total = 0
    for line in cells[cell]:
        if is_transistor(line):
            total += 1
        elif (child := instance_cell(line)) is not None:
            total += transistors(child, cells, seen + (cell,))
    return total


def needed(deck_text, cells):
    """Subcircuits reached from the deck's top-level instances."""
    stack = [instance_cell(line) for line in re.sub(r"\n\+", " ", deck_text).split("\n")]
    stack = [cell for cell in stack if cell]
    reached = []
    while stack:
        cell = stack.pop()
        if cell in reached:
            continue
        reached.append(cell)
        stack += [child for line in cells.get(cell, []) if (child := instance_cell(line))]
    return reached


def resolve(deck_text, netlist_text):
    """Files from circuits/ or benches/ for the subcircuits that the deck reaches and the netlist lacks;
    returns (paths, cells), cells holding every subcircuit then defined."""
    cells = subcircuits(netlist_text)
    paths = []
    while True:
        missing = [cell for cell in needed(deck_text, cells) if cell not in cells]
        if not missing:
            return paths, cells
        for cell in missing:
            source = next((folder / f"{cell}.sp" for folder in SOURCES if (folder / f"{cell}.sp").exists()), None)
            if source is None:
                raise ValueError(f"subcircuit {cell} is in neither the netlist nor circuits/ or benches/")
            found = subcircuits(source.read_text())
            if cell not in found:
                raise ValueError(f"{source} does not define {cell}")
            paths.append(source)
            cells.update({name: body for name, body in found.items() if name not in cells})


def block_counts(deck_text, cells, expanded=("nutap_top",)):
    """Transistors of each block instance of the deck, by instance path; instances of the expanded
    cells are listed by their children."""
    counts = {}

    def visit(lines, prefix):
        for line in lines:
            cell = instance_cell(line)
            name = prefix + line.split()[0].lower() if line.split() else ""
            if cell in expanded:
                if cell not in cells:
                    raise ValueError(f"subcircuit {cell} is not defined")
                visit(cells[cell], name + ".")
            elif cell:
                counts[name] = transistors(cell, cells)
            elif is_transistor(line):
                counts[name] = 1
    visit(re.sub(r"\n\+", " ", deck_text).split("\n"), "")
    return counts


def kit_cells(cells, reached):
    return sorted(cell for cell in reached if re.search(r"_asap7_", cell) or cell not in cells)
