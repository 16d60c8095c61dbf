# ---------------------------------------------------------------------------
# test_plots.py : the datasheet plots' reading of a sign-off record
# ---------------------------------------------------------------------------

import importlib.util
import shutil
from pathlib import Path

import pytest

from esphal.measure import RecordError

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "plots.py"
spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

CASE = Path(__file__).resolve().parent / "cases" / "signoff"
VALUES = CASE / "esphal" / "spec" / "values.csv"
HEADER = "row,where,value,unit,netlist\n"


@pytest.fixture
def record(tmp_path):
    """A writable copy of the known record."""
    shutil.copytree(CASE, tmp_path / "signoff")
    return tmp_path / "signoff"


def write_values(folder, text):
    path = folder / "values.csv"
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# values.csv
# ---------------------------------------------------------------------------

def test_known_values():
    rows = plots.read_values(VALUES)
    assert len(rows) == 16
    assert plots.figures(rows, "transfer_error") == {"tt": 2.0, "ss_cold": 47.0}
    assert plots.figures(rows, "noise") == {"tt temp=80": 1.5076, "ff_hot temp=80": 1.7256}
    assert plots.figures(rows, "power") == {"tt": pytest.approx(0.919019, abs=1e-9)}
    assert plots.figures(rows, "inl") == {"tt": 1.0, "ss_cold": 1.5}
    assert plots.figures(rows, "flow_hold_slack") == {}
    assert plots.netlist_of(rows, "noise") == "schematic"
    assert plots.netlist_of(rows, "logic_bench") == "configured"


@pytest.mark.parametrize("text", [
    "",
    "row,where,value,unit\ntransfer_error,tt,2.0,LSB\n",
    HEADER,
    HEADER + "transfer_error,tt,2.0,LSB\n",
    HEADER + "transfer_error,tt,two,LSB,schematic\n",
    HEADER + "transfer_error,tt,nan,LSB,schematic\n",
    HEADER + "transfer_error,,2.0,LSB,schematic\n",
    HEADER + "transfer_error,tt,2.0,LSB,drawing\n",
    HEADER + "transfer_error,tt,2.0,LSB,schematic\ntransfer_error,tt,3.0,LSB,schematic\n",
])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(RecordError):
        plots.read_values(write_values(tmp_path, text))


def test_missing_values_fail(tmp_path):
    with pytest.raises(RecordError):
        plots.read_values(tmp_path / "values.csv")


def test_mixed_netlists_fail():
    rows = [{"row": "noise", "where": "tt", "value": 1.0, "unit": "LSB", "netlist": "schematic"},
            {"row": "noise", "where": "ff_hot", "value": 1.2, "unit": "LSB", "netlist": "model"}]
    with pytest.raises(RecordError):
        plots.netlist_of(rows, "noise")
    with pytest.raises(RecordError):
        plots.netlist_of(rows, "dnl")


@pytest.mark.parametrize("values", [{"tt": 1.51, "ff_hot": 1.73}, {"ff_hot": 1.73, "tt": 1.51}])
def test_worst_in_both_orders(values):
    assert plots.worst(values) == ("ff_hot", 1.73)
    assert plots.worst(values, larger_is_worse=False) == ("tt", 1.51)


def test_worst_of_nothing_fails():
    with pytest.raises(RecordError):
        plots.worst({})


# ---------------------------------------------------------------------------
# Bench logs
# ---------------------------------------------------------------------------

def test_run_folders():
    assert plots.run_folder("spec", "noise", "tt temp=80") == Path("spec/noise/tt_temp_80")
    assert plots.run_folder("spec", "halving", "tt sample 19") == Path("spec/halving/tt_sample_19")
    assert plots.run_folder("spec", "transfer", "ss_cold") == Path("spec/transfer/ss_cold")


def test_known_codes_and_their_signs():
    printed = plots.read_printed(CASE / "esphal" / "spec" / "transfer" / "ss_cold")
    codes = plots.nine_codes(printed)
    assert codes == [17, 136, 258, 378, 473, 593, 758, 887, 1005]
    errors = plots.code_errors(codes)
    assert errors == [1, 0, 2, -6, -39, -47, -10, -1, -3]
    assert max(errors, key=abs) == -47

    typical = plots.code_errors(plots.nine_codes(plots.read_printed(CASE / "esphal" / "spec" / "transfer" / "tt")))
    assert typical[0] == 2 and typical[-1] == 0


@pytest.mark.parametrize("line, replacement", [
    ("code_at_512 = 473\n", ""),
    ("code_at_512 = 473\n", "code_at_512 = 473.5\n"),
    ("code_at_512 = 473\n", "code_at_512 = 1024\n"),
    ("code_at_512 = 473\n", "code_at_512 = x\n"),
])
def test_garbled_codes_fail(record, line, replacement):
    folder = record / "esphal" / "spec" / "transfer" / "ss_cold"
    log = folder / "command.log"
    log.write_text(log.read_text().replace(line, replacement))
    with pytest.raises(RecordError):
        plots.nine_codes(plots.read_printed(folder))


def test_missing_log_fails(tmp_path):
    with pytest.raises(RecordError):
        plots.read_printed(tmp_path)


def test_known_noise_events():
    printed = plots.read_printed(CASE / "esphal" / "spec" / "noise" / "ff_hot_temp_80")
    events = plots.event_noise(printed)
    assert len(events) == len(plots.EVENTS)
    assert events[0] == pytest.approx(607.38)
    assert events[plots.EVENTS.index("null")] == pytest.approx(358.24)
    assert events[plots.EVENTS.index("share")] == pytest.approx(76.36)


def test_missing_noise_event_fails():
    with pytest.raises(RecordError):
        plots.event_noise({"cds_uv": 600.0})


# ---------------------------------------------------------------------------
# Model ramps
# ---------------------------------------------------------------------------
# The case ramps take two points a code. At tt the nominal run widens code
# 511 to three points and narrows 512 to one, and sample 3 widens 511 to
# four and leaves 512 out. At ss_cold codes 101 to 103 take three points
# and 901 to 903 one.

MODEL = CASE / "esphal" / "spec" / "model"


def test_known_model_runs():
    dnl, inl = plots.read_model_run(MODEL / "tt", "nominal")
    assert len(dnl) == 1022 and len(inl) == 1023
    assert dnl[510] == pytest.approx(0.5) and dnl[511] == pytest.approx(-0.5)
    assert inl[511] == pytest.approx(0.5) and inl[512] == pytest.approx(0.0, abs=1e-9)

    dnl, inl = plots.read_model_run(MODEL / "tt", "sample3")
    assert dnl[510] == pytest.approx(1.0) and dnl[511] == pytest.approx(-1.0)

    dnl, inl = plots.read_model_run(MODEL / "ss_cold", "nominal")
    assert max(abs(dnl)) == pytest.approx(0.5)
    assert inl[103] == pytest.approx(1.5) and inl[899] == pytest.approx(1.5) and inl[903] == pytest.approx(0.0, abs=1e-9)


def test_model_run_names():
    assert plots.model_runs(MODEL / "tt") == ["nominal", "sample3"]
    assert plots.model_runs(MODEL / "ss_cold") == ["nominal"]


def test_worst_model_runs():
    rows = plots.read_values(VALUES)
    where, name, dnl = plots.worst_model_run(VALUES.parent, rows, "dnl")
    assert (where, name) == ("tt", "sample3")
    assert dnl[510] == pytest.approx(1.0)
    where, name, inl = plots.worst_model_run(VALUES.parent, rows, "inl")
    assert (where, name) == ("ss_cold", "nominal")
    assert inl[500] == pytest.approx(1.5)


def test_worst_model_run_in_both_orders(record):
    spec = record / "esphal" / "spec"
    rows = plots.read_values(spec / "values.csv")
    folder = spec / "model" / "tt"
    for kind in ("inputs", "codes"):
        nominal, sample = folder / f"nominal.{kind}", folder / f"sample3.{kind}"
        text = nominal.read_text()
        nominal.write_text(sample.read_text())
        sample.write_text(text)
    assert plots.worst_model_run(spec, rows, "dnl")[:2] == ("tt", "nominal")


@pytest.mark.parametrize("name, old, new", [
    ("sample3.codes", "\n511\n", "\nx\n"),
    ("sample3.codes", "\n1023\n", "\n1024\n"),
    ("sample3.codes", "\n600\n600\n", "\n600\n"),
    ("sample3.inputs", "\n0.0050\n", "\n0.0052\n"),
    ("sample3.inputs", "\n0.0050\n", "\nnan\n"),
])
def test_garbled_model_run_fails(record, name, old, new):
    path = record / "esphal" / "spec" / "model" / "tt" / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(RecordError):
        plots.read_model_run(path.parent, "sample3")


@pytest.mark.parametrize("removed", ["tt/sample3.inputs", "tt/nominal.codes", "ss_cold/nominal.inputs"])
def test_missing_model_file_fails(record, tmp_path, removed):
    (record / "esphal" / "spec" / "model" / removed).unlink()
    with pytest.raises(RecordError):
        plots.main([str(record), "--out", str(tmp_path)])


def test_model_row_without_its_run_fails(record):
    spec = record / "esphal" / "spec"
    rows = plots.read_values(spec / "values.csv")
    shutil.rmtree(spec / "model" / "ss_cold")
    plots.worst_model_run(spec, rows, "dnl")
    with pytest.raises(RecordError):
        plots.worst_model_run(spec, rows, "inl")


@pytest.mark.parametrize("old, new", [("inl,ss_cold,1.5,", "inl,ss_cold,3.0,"),
                                      ("dnl,tt,1.0,", "dnl,tt,2.0,")])
def test_model_row_against_its_runs_fails(record, old, new):
    values = record / "esphal" / "spec" / "values.csv"
    values.write_text(values.read_text().replace(old, new))
    rows = plots.read_values(values)
    with pytest.raises(RecordError):
        plots.worst_model_run(values.parent, rows, old.split(",")[0])


# ---------------------------------------------------------------------------
# The whole generator
# ---------------------------------------------------------------------------

def test_plots_from_the_known_record(tmp_path, capsys):
    plots.main([str(CASE), "--out", str(tmp_path), "--run", "test"])
    printed = capsys.readouterr().out
    for name in ("transfer.png", "noise.png", "linearity.png"):
        size = (tmp_path / name).stat().st_size
        assert 5_000 < size < 80_000
        assert name in printed


def test_record_without_model_rows_fails(record, tmp_path):
    values = record / "esphal" / "spec" / "values.csv"
    kept = [line for line in values.read_text().splitlines() if not line.startswith("dnl,")]
    values.write_text("\n".join(kept) + "\n")
    with pytest.raises(RecordError):
        plots.main([str(record), "--out", str(tmp_path)])


@pytest.mark.parametrize("removed", ["transfer/tt/command.log", "noise/ff_hot_temp_80/command.log", "values.csv"])
def test_missing_bench_record_fails(record, tmp_path, removed):
    (record / "esphal" / "spec" / removed).unlink()
    with pytest.raises(RecordError):
        plots.main([str(record), "--out", str(tmp_path)])


def test_record_without_noise_row_fails(record, tmp_path):
    values = record / "esphal" / "spec" / "values.csv"
    kept = [line for line in values.read_text().splitlines() if not line.startswith("noise,")]
    values.write_text("\n".join(kept) + "\n")
    with pytest.raises(RecordError):
        plots.main([str(record), "--out", str(tmp_path)])
