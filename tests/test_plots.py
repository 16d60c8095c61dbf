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
    assert len(rows) == 8
    assert plots.figures(rows, "transfer_error") == {"tt": 2.0, "ss_cold": 47.0}
    assert plots.figures(rows, "noise") == {"tt temp=80": 1.5076, "ff_hot temp=80": 1.7256}
    assert plots.figures(rows, "power") == {"tt": pytest.approx(0.919019, abs=1e-9)}
    assert plots.figures(rows, "dnl") == {}
    assert plots.netlist_of(rows, "noise") == "schematic"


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
# Model table
# ---------------------------------------------------------------------------

def test_known_linearity(tmp_path):
    path = tmp_path / plots.MODEL_FILE
    path.write_text("code,dnl_lsb,inl_lsb\n0,0.0,0.0\n1,0.25,-0.5\n2,-0.125,0.75\n")
    codes, dnl, inl = plots.read_linearity(path)
    assert codes == [0, 1, 2]
    assert dnl == [0.0, 0.25, -0.125]
    assert inl == [0.0, -0.5, 0.75]


@pytest.mark.parametrize("text", [
    "",
    "code,inl_lsb,dnl_lsb\n0,0,0\n1,0,0\n",
    "code,dnl_lsb,inl_lsb\n0,0,0\n",
    "code,dnl_lsb,inl_lsb\n0,0,0\n1,0\n",
    "code,dnl_lsb,inl_lsb\n0,0,0\n1,0,inf\n",
    "code,dnl_lsb,inl_lsb\n1,0,0\n0,0,0\n",
    "code,dnl_lsb,inl_lsb\n0,0,0\n0,0,0\n",
])
def test_garbled_linearity_fails(tmp_path, text):
    path = tmp_path / plots.MODEL_FILE
    path.write_text(text)
    with pytest.raises(RecordError):
        plots.read_linearity(path)


# ---------------------------------------------------------------------------
# The whole generator
# ---------------------------------------------------------------------------

def test_plots_from_the_known_record(tmp_path, capsys):
    plots.main([str(CASE), "--out", str(tmp_path), "--run", "test"])
    printed = capsys.readouterr().out
    for name in ("transfer.png", "noise.png"):
        size = (tmp_path / name).stat().st_size
        assert 5_000 < size < 60_000
    assert not (tmp_path / "linearity.png").exists()
    assert "model is not built yet" in printed


def test_model_rows_need_their_tables(record, tmp_path):
    values = record / "esphal" / "spec" / "values.csv"
    values.write_text(values.read_text() + "dnl,tt,0.5,LSB,model\ninl,tt,0.8,LSB,model\n")
    with pytest.raises(RecordError):
        plots.main([str(record), "--out", str(tmp_path)])

    folder = record / "esphal" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    lines = ["code,dnl_lsb,inl_lsb"] + [f"{code},{0.1 * (code % 3 - 1)},{0.001 * code}" for code in range(1024)]
    (folder / plots.MODEL_FILE).write_text("\n".join(lines) + "\n")
    plots.main([str(record), "--out", str(tmp_path)])
    assert (tmp_path / "linearity.png").stat().st_size < 60_000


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
