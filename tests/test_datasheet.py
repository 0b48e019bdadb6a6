"""tools/datasheet.py draws nothing from a missing or partial run: it fails and says what is missing."""

import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def datasheet():
    spec = importlib.util.spec_from_file_location("datasheet", ROOT / "tools" / "datasheet.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_missing_run_fails(tmp_path, capsys):
    assert datasheet().main(["--run", str(tmp_path / "no_run"), "--commit", "test", "--out", str(tmp_path / "plots")]) == 1
    assert "report.json" in capsys.readouterr().err


def test_partial_run_fails(tmp_path, capsys):
    run = tmp_path / "run"
    (run / "spec" / "tc" / "tt").mkdir(parents=True)
    (run / "report.json").write_text('{"verdict": "OPEN"}')
    (run / "spec" / "tc" / "tt" / "tc_table.csv").write_text("temp_c,vref_v\n27,1.2\n")
    assert datasheet().main(["--run", str(run), "--commit", "test", "--out", str(tmp_path / "plots")]) == 1
    assert "ss_cold" in capsys.readouterr().err


def test_wrdata_with_a_wrong_column_count_fails(tmp_path):
    module = datasheet()
    table = tmp_path / "loop_table.txt"
    table.write_text("1 2 1 3\n")
    try:
        module.read_wrdata(table, 4)
    except module.RunError:
        return
    raise AssertionError("a table with too few columns was read")
