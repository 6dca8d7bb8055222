import math
import subprocess
import tempfile
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ENCODER = ROOT / "rtl" / "rc_encoder.sv"
PHASE_BITS = 16

Codes = namedtuple("Codes", "nr nc seldly lead")

TESTBENCH = """module rc_codes_tb;
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic [15:0] fcw_frac = 16'd0;
    logic [15:0] phases [0:COUNT - 1];
    logic [15:0] phase;
    logic [2:0] nr;
    logic [7:0] nc;
    logic seldly;
    logic [5:0] lead;

    rc_encoder encoder (
        .clk(clk),
        .rst_n(rst_n),
        .fcw_frac(fcw_frac),
        .c0_cu(16'd{c0_cu}),
        .nc_table(128'h{table:032x}),
        .lead_base(6'd{lead_base}),
        .lead_slope({lead_slope}),
        .phase(phase),
        .nr(nr),
        .nc(nc),
        .seldly(seldly),
        .lead(lead)
    );

    // From reset, an edge with fcw_frac = phi leaves the accumulator at phi with NR and NC of phi, and a
    // second edge with fcw_frac = 0 adds SELDLY and LEAD of phi, which the encoder registers an edge later.
    initial begin
        $readmemh("phases.hex", phases);
        for (int index = 0; index < COUNT; index++) begin
            rst_n = 1'b0;
            fcw_frac = phases[index];
            #1 rst_n = 1'b1;
            #1 clk = 1'b1;
            #1 clk = 1'b0;
            fcw_frac = 16'd0;
            #1 clk = 1'b1;
            #1 clk = 1'b0;
            $display("codes %0d %0d %0d %0d %0d", phases[index], nr, nc, seldly, lead);
        end
        $finish;
    end
endmodule
"""


class EncoderError(RuntimeError):
    pass


def phase_code(phi):
    """phi in [0, 1) as the encoder's 16-bit accumulator value, rounded and kept below 1."""
    if isinstance(phi, bool) or not isinstance(phi, (int, float)) or not math.isfinite(phi) or not 0 <= phi < 1:
        raise ValueError(f"phi must be a number in [0, 1), not {phi!r}")
    return min(round(phi * 2 ** PHASE_BITS), 2 ** PHASE_BITS - 1)


def codes(phis, c0_cu=1024, lead_base=0, lead_slope=0, corrections=None):
    """NR, NC, SELDLY and LEAD that rtl/rc_encoder.sv launches for each phi, simulated in Icarus. LEAD is
    lead_base plus lead_slope times the top six bits of phi over 64, rounded down and clamped to 0..63."""
    phases = [phase_code(phi) for phi in phis]
    if not phases:
        raise ValueError("no phi given")
    if isinstance(c0_cu, bool) or int(c0_cu) != c0_cu or not 0 < c0_cu < 2 ** 16:
        raise ValueError(f"C0/C_U must be an integer in 1..65535, not {c0_cu!r}")
    if isinstance(lead_base, bool) or int(lead_base) != lead_base or not 0 <= lead_base < 64:
        raise ValueError(f"the LEAD base is an integer in 0..63, not {lead_base!r}")
    if isinstance(lead_slope, bool) or int(lead_slope) != lead_slope or not -128 <= lead_slope < 128:
        raise ValueError(f"the LEAD slope is an integer in -128..127, not {lead_slope!r}")
    corrections = [0] * 16 if corrections is None else list(corrections)
    if len(corrections) != 16 or any(int(value) != value or not -128 <= value <= 127 for value in corrections):
        raise ValueError("the NC correction table holds 16 integers in -128..127")
    table = sum((int(value) & 0xFF) << (8 * index) for index, value in enumerate(corrections))

    with tempfile.TemporaryDirectory(prefix="rc_codes_") as folder:
        folder = Path(folder)
        (folder / "phases.hex").write_text("".join(f"{phase:04x}\n" for phase in phases))
        source = TESTBENCH.replace("COUNT", str(len(phases))).replace("{c0_cu}", str(int(c0_cu)))
        source = source.replace("{lead_base}", str(int(lead_base)))
        source = source.replace("{lead_slope}", f"{'-' if lead_slope < 0 else ''}8'sd{abs(int(lead_slope))}")
        (folder / "rc_codes_tb.sv").write_text(source.replace("{table:032x}", f"{table:032x}"))
        compiled = subprocess.run(["iverilog", "-g2012", "-o", "rc_codes.vvp", "rc_codes_tb.sv", str(ENCODER)],
                                  cwd=folder, capture_output=True, text=True)
        if compiled.returncode != 0:
            raise EncoderError(f"iverilog failed: {compiled.stderr.strip()}")
        ran = subprocess.run(["vvp", "-n", "rc_codes.vvp"], cwd=folder, capture_output=True, text=True)
        if ran.returncode != 0:
            raise EncoderError(f"vvp failed: {ran.stderr.strip()}")

    rows = [line.split()[1:] for line in ran.stdout.splitlines() if line.startswith("codes ")]
    if len(rows) != len(phases):
        raise EncoderError(f"the encoder returned {len(rows)} codes for {len(phases)} phases")
    result = []
    for phase, row in zip(phases, rows):
        if len(row) != 5 or not all(word.isdigit() for word in row) or int(row[0]) != phase:
            raise EncoderError(f"garbled encoder line for phase {phase}: {' '.join(row)}")
        result.append(Codes(nr=int(row[1]), nc=int(row[2]), seldly=int(row[3]), lead=int(row[4])))
    return result
