import shutil

import pytest

from cedcap import rtl_bench

ROOT = __import__("pathlib").Path(__file__).parent.parent


def test_clean_output(cases):
    assert rtl_bench.parse((cases / "rtl_clean.txt").read_text(), "clean") == (0, [])


def test_output_with_failures(cases):
    failures, lines = rtl_bench.parse((cases / "rtl_failures.txt").read_text(), "failing")
    assert failures == 2
    assert lines[1].startswith("FAIL at 66851 ns")


@pytest.mark.parametrize("case", ["rtl_truncated.txt", "rtl_miscounted.txt"])
def test_garbled_output_fails(cases, case):
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.parse((cases / case).read_text(), case)


@pytest.mark.parametrize("text", ["", "checks = 0\nfailures = 0\n", "checks = 9\nfailures = 0\nfailures = 0\n"])
def test_missing_or_repeated_count_fails(text):
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.parse(text, "bench")


def project(tmp_path, cases, benches):
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl/cal_sar.sv", tmp_path / "rtl")
    for name, case in zip(rtl_bench.BENCHES, benches):
        shutil.copy(cases / case, tmp_path / f"rtl/{name}.sv")
    return tmp_path


def bench(root, capsys):
    code = rtl_bench.main(["--root", str(root), "--build", str(root / "build")])
    return code, capsys.readouterr()


@pytest.mark.parametrize("benches, total", [
    (["rtl_three_failures_tb.sv", "rtl_one_failure_tb.sv"], 4),
    (["rtl_one_failure_tb.sv", "rtl_three_failures_tb.sv"], 4),
    (["rtl_three_failures_tb.sv", "rtl_three_failures_tb.sv"], 6),
])
def test_failures_are_summed(tmp_path, cases, capsys, benches, total):
    code, printed = bench(project(tmp_path, cases, benches), capsys)
    assert code == 0
    assert printed.out.splitlines()[-1] == f"failures = {total}"
    assert printed.out.count("FAIL at") == total


@pytest.mark.parametrize("broken", ["rtl_fatal_tb.sv", "rtl_broken_tb.sv"])
def test_crash_or_build_error_fails(tmp_path, cases, capsys, broken):
    code, printed = bench(project(tmp_path, cases, ["rtl_one_failure_tb.sv", broken]), capsys)
    assert code != 0
    assert "failures =" not in printed.out


def test_missing_bench_fails(tmp_path, cases, capsys):
    root = project(tmp_path, cases, ["rtl_one_failure_tb.sv"])
    code, printed = bench(root, capsys)
    assert code != 0
    assert "failures =" not in printed.out


def test_missing_tool_fails(tmp_path, cases, capsys, monkeypatch):
    root = project(tmp_path, cases, ["rtl_one_failure_tb.sv", "rtl_one_failure_tb.sv"])
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    code, printed = bench(root, capsys)
    assert code != 0
    assert "iverilog is not installed" in printed.err
