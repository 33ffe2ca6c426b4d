"""Logic bench runner tests"""

import shutil

import pytest

from okalo import logic
from okalo.logic import BENCH_KEYS, BENCH_TOP, RESET_KEYS, RESET_TOP, LogicError, check_bench, parse_summary


def read(cases, name):
    return (cases / name).read_text()


def test_reads_a_known_count(cases):
    values = parse_summary(read(cases, "logic_bench_failures.txt"), BENCH_TOP, BENCH_KEYS)
    assert values["failures"] == 3
    assert values["fs_hold_min_ps"] == 125000
    check_bench(values)


def test_reads_the_reset_count(cases):
    values = parse_summary(read(cases, "logic_reset_unknown.txt"), RESET_TOP, RESET_KEYS)
    assert values["unknown_outputs"] == 2


@pytest.mark.parametrize("name, message", [
    ("logic_bench_unfinished.txt", "no summary line"),
    ("logic_bench_garbled.txt", "cannot read 'failures three'"),
    ("logic_bench_short.txt", "no 'first_window_min_ps'"),
])
def test_bad_summaries_fail(cases, name, message):
    with pytest.raises(LogicError, match=message):
        parse_summary(read(cases, name), BENCH_TOP, BENCH_KEYS)


def test_two_summaries_fail(cases):
    text = read(cases, "logic_bench_failures.txt") * 2
    with pytest.raises(LogicError, match="2 summary lines"):
        parse_summary(text, BENCH_TOP, BENCH_KEYS)


def test_the_other_bench_summary_is_not_read(cases):
    with pytest.raises(LogicError, match="no summary line"):
        parse_summary(read(cases, "logic_reset_unknown.txt"), BENCH_TOP, BENCH_KEYS)


def test_a_bench_without_the_band_sweep_fails(cases):
    values = parse_summary(read(cases, "logic_bench_no_bins.txt"), BENCH_TOP, BENCH_KEYS)
    with pytest.raises(LogicError, match="no bin checks were made"):
        check_bench(values)


def test_a_bench_without_the_fine_window_fails(cases):
    values = parse_summary(read(cases, "logic_bench_no_fine.txt"), BENCH_TOP, BENCH_KEYS)
    with pytest.raises(LogicError, match="no fine windows were made"):
        check_bench(values)


def test_a_bench_over_fewer_tables_fails(cases):
    values = parse_summary(read(cases, "logic_bench_one_table.txt"), BENCH_TOP, BENCH_KEYS)
    with pytest.raises(LogicError, match="ran 1 corner tables"):
        check_bench(values)


def test_missing_simulator_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main(["--out", str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert "iverilog is not on PATH" in captured.err
    assert "=" not in captured.out


def copy_project(tmp_path):
    root = tmp_path / "project"
    for folder in ("rtl", "benches/logic"):
        shutil.copytree(logic.Path(__file__).resolve().parent.parent / folder, root / folder)
    return root


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_garbled_table_stops_the_bench(cases, tmp_path, capsys):
    root = copy_project(tmp_path)
    shutil.copy(cases / "oscillator_tables_missing_code.txt", root / logic.TABLES)
    assert logic.main(["--root", str(root), "--out", str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert "corner tt mode 1 code 5 is missing" in captured.out
    assert "failures =" not in captured.out


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_compile_error_prints_no_figure(tmp_path, capsys):
    root = copy_project(tmp_path)
    rtl = root / logic.RTL
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    assert logic.main(["--root", str(root), "--out", str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert "iverilog exited with status" in captured.err
    assert "failures =" not in captured.out
