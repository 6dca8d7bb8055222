import datetime
import os
import shutil
from pathlib import Path

import pytest

from nutap import datasheet

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


@pytest.fixture
def limits():
    return datasheet.read_limits(CASES / "datasheet_limits.toml")


@pytest.fixture
def record(limits):
    return datasheet.read_record(CASES / "datasheet_record.toml", limits)


@pytest.fixture
def pending():
    return datasheet.read_pending(CASES / "datasheet_pending")


def test_limits_add_the_included_rows(tmp_path):
    limits = datasheet.read_limits(CASES / "datasheet_setup.toml")
    names = [row["name"] for row in limits["spec"]]
    assert names[0] == "band_low" and names[-1] == "calibration"
    assert [corner["name"] for corner in limits["corner"]] == ["tt", "ss", "ff"]
    (tmp_path / "setup.toml").write_text('include = "absent.toml"\n')
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_limits(tmp_path / "setup.toml", tmp_path)


def rows_by_name(limits):
    return {row["name"]: row for row in limits["spec"]}


def result(record, limits, pending, name, corner):
    lines = datasheet.result_lines(rows_by_name(limits)[name], record, limits, pending)
    found = [line for line in lines if line.split(" | ")[1] == corner]
    assert len(found) == 1
    return [cell.strip() for cell in found[0].strip("|").split("|")]


# margins

def test_margin_of_a_max_row(limits):
    row = rows_by_name(limits)["band_low"]
    assert datasheet.margin(row, 1.36254) == pytest.approx(1.63746)
    assert datasheet.margin(row, 3.2) == pytest.approx(-0.2)


def test_margin_of_a_min_row(limits):
    row = rows_by_name(limits)["band_high"]
    assert datasheet.margin(row, 5.586) == pytest.approx(0.586)
    assert datasheet.margin(row, 4.9) == pytest.approx(-0.1)


def test_margin_of_a_two_sided_row_takes_the_nearer_bound(limits):
    row = rows_by_name(limits)["bandwidth"]
    assert datasheet.margin(row, 8.66277) == pytest.approx(1.33723)
    assert datasheet.margin(row, 6.5) == pytest.approx(0.5)
    assert datasheet.margin(row, 9.5) == pytest.approx(0.5)
    assert datasheet.margin(row, 10.5) == pytest.approx(-0.5)
    assert datasheet.margin(row, 5.0) == pytest.approx(-1.0)


def test_missing_figure_has_no_margin(limits):
    assert datasheet.margin(rows_by_name(limits)["band_low"], None) is None


# result rows

def test_known_record_rows(record, limits, pending):
    assert result(record, limits, pending, "band_low", "tt") == [
        "band_low", "tt", "at most 3 GHz", "1.363", "+1.637", "failed", "schematic", "0123456, dco bench"]
    assert result(record, limits, pending, "band_low", "ff")[3:5] == ["3.2", "-0.2"]
    assert result(record, limits, pending, "band_high", "tt")[2:5] == ["at least 5 GHz", "8.052", "+3.052"]
    assert result(record, limits, pending, "band_high", "ss")[3:6] == ["4.9", "-0.1", "open"]
    assert result(record, limits, pending, "bandwidth", "ff")[2:5] == ["6 to 10 MHz", "10.5", "-0.5"]
    assert result(record, limits, pending, "bandwidth", "ss")[4] == "+0.5"


def test_missing_figure_shows_as_missing_never_zero(record, limits, pending):
    cells = result(record, limits, pending, "band_high", "ff")
    assert cells[3] == "missing" and cells[4] == "" and cells[6] == ""
    assert cells[7] == "no value in 0123456"
    cells = result(record, limits, pending, "tau_error", "ss")
    assert cells[3] == "missing" and cells[5] == "open"


def test_source_of_each_figure(record, limits, pending):
    assert result(record, limits, pending, "jitter", "tt")[6] == "model, estimate"
    assert result(record, limits, pending, "bandwidth", "tt")[6] == "model"
    assert result(record, limits, pending, "power", "tt")[6] == "doubled-wire schematic"
    assert result(record, limits, pending, "band_low", "ss")[6] == "schematic"


def test_rows_keep_their_corners(record, limits, pending):
    assert len(datasheet.result_lines(rows_by_name(limits)["power"], record, limits, pending)) == 1
    assert len(datasheet.result_lines(rows_by_name(limits)["band_low"], record, limits, pending)) == 3


def test_stretch_row_shares_its_figure(record, limits, pending):
    cells = result(record, limits, pending, "jitter_stretch", "tt")
    assert cells[3:6] == ["2.905", "+1.095", "stretch"]
    assert result(record, limits, pending, "jitter_stretch", "ss")[3] == "missing"


def test_pending_reasons_are_read_for_rows_only(pending):
    assert pending == {"tau_error": "the tau bench is not in the sign-off run", "band_high": "ss misses by 0.1 GHz"}
    assert datasheet.read_open_parts(CASES / "datasheet_pending") == {"datasheet": "a part that is not a row"}


def test_model_figures_without_a_tau_table_fail_at_their_corner_only(record, limits, pending):
    assert result(record, limits, pending, "jitter", "ss")[3:] == [
        "missing", "", "failed, no TAU table", "", "no value in 0123456"]
    assert result(record, limits, pending, "bandwidth", "ss")[3:7] == ["6.5", "+0.5", "failed, no TAU table",
                                                                       "model without a TAU table"]
    assert result(record, limits, pending, "jitter", "tt")[5:7] == ["met", "model, estimate"]
    assert result(record, limits, pending, "jitter", "ff")[5:7] == ["met", "model, estimate"]
    assert result(record, limits, pending, "bandwidth", "ff")[5:7] == ["failed", "model"]
    # rows of other benches, open rows and stretch rows keep their status at the same corner
    assert result(record, limits, pending, "band_low", "ss")[5] == "failed"
    assert result(record, limits, pending, "band_high", "ss")[5] == "open"
    assert result(record, limits, pending, "jitter_stretch", "ss")[5] == "stretch"


def test_a_printed_figure_is_marked_in_its_run(record, limits, pending):
    assert result(record, limits, pending, "jitter", "ff")[3:] == [
        "0.708", "+4.292", "met", "model, estimate", "0123456, model bench, printed"]
    assert result(record, limits, pending, "jitter", "tt")[7] == "0123456, model bench"


def test_ideal_tau_figures_need_their_pending_reason(record, limits, pending):
    with pytest.raises(datasheet.DatasheetError, match="no row model_ideal_tau"):
        datasheet.ideal_tau_lines(record, limits, {"datasheet": "a part that is not a row"})
    text = "\n".join(datasheet.ideal_tau_lines(record, limits, {"model_ideal_tau": "the TAU converts nothing at ss"}))
    assert "The entries of jitter and bandwidth at these corners are shown as failed" in text
    assert "| ss | no TAU error table (16 of 16" in text
    assert "model_ideal_tau: the TAU converts nothing at ss" in text
    record.ideal_tau.clear()
    assert datasheet.ideal_tau_lines(record, limits, {}) == []


def test_results_hold_definitions_open_rows_and_the_noise_note(record, limits, pending):
    text = "\n".join(datasheet.results(record, limits, pending))
    assert "| jitter | model.jitter_ps | integrated jitter |" in text
    assert "estimate from simulated sensitivities and device noise" in text
    assert "| power | tt | power is given at the typical corner only |" in text


# records

def test_garbled_record_fails(limits):
    with pytest.raises(datasheet.DatasheetError, match="Unterminated"):
        datasheet.read_record(CASES / "datasheet_record_garbled.toml", limits)


@pytest.mark.parametrize("old, new, message", [
    ('value = 1.36254', 'value = "1.36254"', "no finite value"),
    ('value = 1.36254', 'value = nan', "no finite value"),
    ('row = "band_low"\ncorner = "tt"', 'row = "band_lo"\ncorner = "tt"', "no row and corner"),
    ('corner = "ss"\nvalue = 0.748064', 'corner = "tt"\nvalue = 0.748064', "recorded twice"),
    ('commit = "0123456789abcdef0123456789abcdef01234567"\n', '', "commit is missing"),
    ('finished = 2026-12-21T00:07:04Z', 'finished = 2026-12-21T00:07:04', "no time zone"),
    ('wire_cap = 3e-16', 'wire_cap = 0.3', "wire_cap of 0.3"),
    ('netlist = "schematic"\nwire_cap = 3e-16', 'wire_cap = 3e-16', "names no netlist"),
])
def test_record_with_a_wrong_entry_fails(tmp_path, limits, old, new, message):
    text = (CASES / "datasheet_record.toml").read_text()
    assert old in text
    path = tmp_path / "record.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_record(path, limits)


def run_tree(tmp_path, dco_text="* dco\n"):
    folder = tmp_path / "build" / "signoff" / "nutap"
    shutil.copytree(CASES / "datasheet_run", folder)
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "dco.sp").write_text(dco_text)
    return folder


def test_record_copies_the_run(tmp_path, limits):
    folder = run_tree(tmp_path)
    path = datasheet.write_record(folder, tmp_path / "records", "signoff run on a test tree",
                                  commit="89abcdef0123", limits_path=CASES / "datasheet_limits.toml")
    assert path.name == "signoff-89abcde.toml"
    text = path.read_text()
    assert text.startswith("# Generated by `python3 -m nutap.datasheet record`")
    record = datasheet.read_record(path, limits)
    assert (record.run, record.commit, record.tree, record.verdict) == (
        "signoff run on a test tree", "89abcdef0123", "clean", "OPEN")
    assert record.values["band_low", "tt"]["value"] == 1.36254
    assert record.values["band_low", "tt"]["wire_cap"] == 1.5e-16
    assert record.values["power", "tt"]["wire_cap"] == 3e-16
    assert record.statuses == {"band_low": "pass", "tau_error": "fail", "power": "pass", "jitter": "pass",
                               "bandwidth": "error"}
    assert not list((tmp_path / "records").glob("*.draft"))


def test_record_keeps_printed_figures_and_the_ideal_tau_corners(tmp_path, limits):
    folder = run_tree(tmp_path)
    path = datasheet.write_record(folder, tmp_path / "records", "test", commit="89abcdef0123",
                                  limits_path=CASES / "datasheet_limits.toml")
    record = datasheet.read_record(path, limits)
    printed = {key: entry["value"] for key, entry in record.values.items() if entry.get("printed")}
    # bandwidth at ff was printed, every other model figure is in the values; jitter_stretch shares jitter's
    assert printed == {("bandwidth", "ff"): 10.5}
    assert not record.values["bandwidth", "ss"].get("printed")
    assert list(record.ideal_tau) == ["ss"] and "ideal TAU" in record.ideal_tau["ss"]


@pytest.mark.parametrize("new, message", [
    ("bw_mhz = 10.5.1\n", "bw_mhz is '10.5.1'"),
    ("bw_mhz = 10.5\nbw_mhz = 10.4\n", "prints bw_mhz 2 times"),
])
def test_record_of_a_garbled_printed_figure_fails(tmp_path, new, message):
    folder = run_tree(tmp_path)
    log = folder / "spec" / "model" / "ff" / "command.log"
    assert "bw_mhz = 10.5\n" in log.read_text()
    log.write_text(log.read_text().replace("bw_mhz = 10.5\n", new))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.write_record(folder, tmp_path / "records", "test", commit="89abcdef0123",
                               limits_path=CASES / "datasheet_limits.toml")


def test_record_without_a_model_log_fails(tmp_path):
    folder = run_tree(tmp_path)
    (folder / "spec" / "model" / "ss" / "command.log").unlink()
    with pytest.raises(datasheet.DatasheetError, match="command.log is missing"):
        datasheet.write_record(folder, tmp_path / "records", "test", commit="89abcdef0123",
                               limits_path=CASES / "datasheet_limits.toml")


def test_record_without_the_ideal_tau_line_has_no_ideal_corner(tmp_path, limits):
    folder = run_tree(tmp_path)
    log = folder / "spec" / "model" / "ss" / "command.log"
    log.write_text(log.read_text().replace("model: no TAU error table", "model: TAU table"))
    path = datasheet.write_record(folder, tmp_path / "records", "test", commit="89abcdef0123",
                                  limits_path=CASES / "datasheet_limits.toml")
    assert datasheet.read_record(path, limits).ideal_tau == {}


def test_record_marks_changed_inputs(tmp_path):
    folder = run_tree(tmp_path, dco_text="* dco, changed\n")
    path = datasheet.write_record(folder, tmp_path / "records", "test", commit="89abcdef0123",
                                  limits_path=CASES / "datasheet_limits.toml")
    text = path.read_text()
    assert 'tree = "modified"' in text and 'changed_inputs = ["circuits/dco.sp"]' in text


def test_record_of_a_missing_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no readable sign-off run"):
        datasheet.write_record(tmp_path / "none", tmp_path / "records", "test", commit="89abcdef0123",
                               limits_path=CASES / "datasheet_limits.toml")


def test_record_of_a_garbled_value_fails(tmp_path):
    folder = run_tree(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("1.36254", "1.36.254"))
    with pytest.raises(datasheet.DatasheetError, match="band_low at tt is '1.36.254'"):
        datasheet.write_record(folder, tmp_path / "records", "test", commit="89abcdef0123",
                               limits_path=CASES / "datasheet_limits.toml")
    assert not (tmp_path / "records").exists() or not list((tmp_path / "records").iterdir())


def test_record_of_another_configuration_fails(tmp_path):
    folder = run_tree(tmp_path)
    report = folder / "report.json"
    report.write_text(report.read_text().replace('"name": "nutap"', '"name": "other"'))
    with pytest.raises(datasheet.DatasheetError, match="run of other"):
        datasheet.write_record(folder, tmp_path / "records", "test", commit="89abcdef0123",
                               limits_path=CASES / "datasheet_limits.toml")


def test_record_without_a_commit_outside_git_fails(tmp_path):
    folder = run_tree(tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="give --commit"):
        datasheet.write_record(folder, tmp_path / "records", "test", limits_path=CASES / "datasheet_limits.toml")


def test_newest_record_is_used_and_a_newer_run_is_named(tmp_path, limits):
    records = tmp_path / "records"
    records.mkdir()
    text = (CASES / "datasheet_record.toml").read_text()
    (records / "signoff-0123456.toml").write_text(text)
    (records / "signoff-fedcba9.toml").write_text(
        text.replace("0123456789abcdef", "fedcba9876543210").replace("2026-12-21T00:07", "2026-12-21T02:07"))
    (records / "signoff-aaaaaaa.toml").write_text(
        text.replace("0123456789abcdef", "aaaaaaaaaaaaaaaa").replace("2026-12-21T00:07", "2026-12-20T23:07"))
    chosen, every = datasheet.latest_record(records, limits)
    assert chosen.commit.startswith("fedcba9") and len(every) == 3

    run = tmp_path / "run"
    run.mkdir()
    report = run / "report.json"
    report.write_text("{}")
    stamp = datetime.datetime(2026, 12, 21, 3, 0, tzinfo=datetime.timezone.utc).timestamp()
    os.utime(report, (stamp, stamp))
    assert "is newer than every record" in datasheet.newer_run(run, every)
    stamp = datetime.datetime(2026, 12, 21, 1, 0, tzinfo=datetime.timezone.utc).timestamp()
    os.utime(report, (stamp, stamp))
    assert datasheet.newer_run(run, every) is None
    assert datasheet.newer_run(tmp_path / "none", every) is None


def test_no_record_fails(tmp_path, limits):
    with pytest.raises(datasheet.DatasheetError, match="no record"):
        datasheet.latest_record(tmp_path, limits)


# ports and registers from the sources

def test_buses_group_indexed_pins():
    assert datasheet.buses(["VDD", "T0", "T1", "T2", "FREF_IN", "NR0", "NR1"]) == [
        ("VDD", 1), ("T", 3), ("FREF_IN", 1), ("NR", 2)]
    with pytest.raises(datasheet.DatasheetError, match="bus T"):
        datasheet.buses(["T0", "T2"])


def test_top_pins_of_the_netlist():
    pins = dict(datasheet.subckt_pins(ROOT / datasheet.TOP))
    assert (pins["T"], pins["COUNT"], pins["FINE"], pins["LEAD"], pins["FREF_IN"]) == (15, 8, 10, 6, 1)


def test_register_map_of_the_logic():
    registers = {register.name: register for register in datasheet.register_map(ROOT / datasheet.REGS)}
    assert registers["MODE"].reset == "0x001c (28)" and registers["MODE"].width == 5
    assert registers["FCW_INT"].reset == "0x0010 (16)" and registers["FCW_FRAC"].reset == "0x00c0 (192)"
    assert registers["LEAD_SLOPE"].reset == "0x0000 (0)" and registers["LEAD_SLOPE"].width == 8
    assert registers["INTEG_PRESET"].reset == "0x8000 (32768)"
    assert registers["STATUS"].access == "read" and registers["STATUS"].reset == ""
    assert registers["NC_TABLE"].address == "16 to 31" and registers["NC_TABLE"].width == 8
    assert sorted(registers["MODE"].fields) == [(0, "hold"), (1, "restart"), (2, "search_enable"),
                                                (3, "band_enable"), (4, "cal_enable")]


def test_negative_reset_value_reads_signed(tmp_path):
    source = (ROOT / datasheet.REGS).read_text()
    assert "parameter int LEAD_SLOPE = 0," in source
    copy = tmp_path / "regs.sv"
    copy.write_text(source.replace("parameter int LEAD_SLOPE = 0,", "parameter int LEAD_SLOPE = -16,"))
    registers = {register.name: register for register in datasheet.register_map(copy)}
    assert registers["LEAD_SLOPE"].reset == "0xfff0 (-16)"


def test_status_bits_of_the_logic():
    bits = dict(datasheet.status_bits(ROOT / datasheet.LOGIC))
    assert bits["0"] == "lock detected" and "sequencer state" in bits["2:1"] and bits["6"] == "last conversion valid"


def test_register_without_a_meaning_fails(tmp_path):
    text = (ROOT / datasheet.REGS).read_text()
    text = text.replace("localparam logic [5:0] ADDR_LEAD_MARGIN = 6'd41;",
                        "localparam logic [5:0] ADDR_LEAD_MARGIN = 6'd41;\n    localparam logic [5:0] ADDR_SPARE = 6'd42;")
    text = text.replace("ADDR_LEAD_MARGIN: register_value = {12'd0, lead_margin};",
                        "ADDR_LEAD_MARGIN: register_value = {12'd0, lead_margin};\n"
                        "            ADDR_SPARE: register_value = {12'd0, lead_margin};")
    path = tmp_path / "regs.sv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="SPARE"):
        datasheet.register_lines(path)


def test_fcw_wait_is_read_from_the_logic(tmp_path):
    text = (ROOT / datasheet.REGS).read_text()
    assert any("taken 16 CKR cycles after its write" in line for line in datasheet.register_lines(ROOT / datasheet.REGS))
    path = tmp_path / "regs.sv"
    path.write_text(text.replace("localparam int unsigned FCW_WAIT = 16;", "localparam int unsigned FCW_WAIT = 9;"))
    assert any("taken 9 CKR cycles after its write" in line for line in datasheet.register_lines(path))
    path.write_text(text.replace("localparam int unsigned FCW_WAIT = 16;", ""))
    with pytest.raises(datasheet.DatasheetError, match="FCW_WAIT"):
        datasheet.register_lines(path)


def test_pin_without_a_function_fails(tmp_path):
    path = tmp_path / "top.sp"
    path.write_text((ROOT / datasheet.TOP).read_text().replace("RSTN BAND0", "RSTN SPARE BAND0", 1))
    with pytest.raises(datasheet.DatasheetError, match="SPARE"):
        datasheet.top_ports(path)


# plots and the document

def png(path, texts):
    chunks = b"".join(len(value).to_bytes(4, "big") + b"tEXt" + value + b"\0\0\0\0" for value in texts)
    path.write_bytes(b"\x89PNG\r\n\x1a\n" + chunks + b"\0\0\0\0IEND\xaeB`\x82")


def test_plot_caption_from_the_file(tmp_path):
    png(tmp_path / "tau_error.png", [b"Title\0TAU error over phi at tt", b"Description\0tau bench at tt."])
    png(tmp_path / "other.png", [b"Software\0Matplotlib"])
    png(tmp_path / "loop_lock.png", [b"Software\0Matplotlib"])
    text = "\n".join(datasheet.plots(tmp_path))
    assert "*TAU error over phi at tt. Run: tau bench at tt.*" in text
    assert "![other](other.png)" in text and "Run: not named in the file." in text
    assert "Run: loop bench at tt on the schematic (`make loop`)" in text


def test_document_begins_with_its_inputs_and_the_design(record, limits, pending):
    text = datasheet.document(record, limits, pending, ROOT, {datasheet.IDEAL_TAU: "no table at ss"})
    lines = text.splitlines()
    assert lines[0].startswith("<!-- Generated by `make datasheet`") and "datasheet_record.toml" in lines[0]
    assert lines[1] == "# nutap datasheet" and lines[3].startswith("nutap is a fractional-N digital PLL")
    assert "the counter miscounts" in next(line for line in lines if line.startswith("| CKR |"))
    assert "| 11 | STATUS | 16 |  | read | loop status bits (below) |" in text
    assert "| T[14:0] | out | 15 |" in text and "| reg_addr[5:0] | in | 6 |" in text
    assert "PDF" not in text


def test_missing_wires2x_is_said(tmp_path):
    assert "has not been recorded yet" in datasheet.wires2x(tmp_path)[0]
    (tmp_path / "doc").mkdir()
    (tmp_path / datasheet.WIRES2X).write_text("<!-- generated -->\n# Doubled wires\n\n## Margins\n\n| row | tt |\n")
    lines = datasheet.wires2x(tmp_path)
    assert "#### Margins" in lines and "| row | tt |" in lines and "# Doubled wires" not in lines


def test_build_fails_on_a_garbled_record(tmp_path):
    for name in (datasheet.SETUP, datasheet.LIMITS, datasheet.PENDING, datasheet.README, datasheet.TOP,
                 datasheet.LOGIC, datasheet.REGS):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    (tmp_path / datasheet.RECORDS).mkdir(parents=True)
    shutil.copy(CASES / "datasheet_record_garbled.toml", tmp_path / datasheet.RECORDS / "signoff-0123456.toml")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.build(tmp_path / "datasheet.md", tmp_path, tmp_path / "run")
    assert not (tmp_path / "datasheet.md").exists()
