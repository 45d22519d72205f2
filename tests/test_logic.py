import pytest

from wimshunt import logic
from wimshunt.measure import MeasureError


def bench_log(tmp_path, name, failures, periods, fails=()):
    path = tmp_path / name
    path.write_text("".join(f"FAIL at {k}.000 ns: CHOP edge\n" for k in fails)
                    + f"chopping periods checked: {periods}\nfailures = {failures}\n"
                    + "logic/wimshunt_clkdiv_bench.sv:310: $finish called at 46976252000 (1ps)\n")
    return str(path)


def reset_log(tmp_path, name, unknown, samples=8036):
    path = tmp_path / name
    path.write_text(f"reset test: {unknown} unknown outputs in {samples} samples\n")
    return str(path)


def logs(tmp_path, rtl=(0, 3494), gates=(0, 3494), unknown=(0, 0)):
    return [bench_log(tmp_path, "bench.log", *rtl, fails=range(rtl[0])),
            bench_log(tmp_path, "bench_gates.log", *gates, fails=range(gates[0])),
            reset_log(tmp_path, "reset_rtl.log", unknown[0]), reset_log(tmp_path, "reset_gates.log", unknown[1])]


@pytest.mark.parametrize("rtl, gates", [(2, 7), (7, 2)])
def test_failures_are_the_sum_of_both_views(tmp_path, rtl, gates):
    lines = logic.report(*logs(tmp_path, rtl=(rtl, 3494), gates=(gates, 3201), unknown=(5, 1)))
    assert lines[-2:] == ["failures = 9", "unknown_outputs = 6"]
    assert f"bench: {rtl} failures in 3494 chopping periods on the RTL in Verilator" in lines
    assert f"bench: {gates} failures in 3201 chopping periods on the gate netlist in Icarus" in lines
    assert "reset test: 5 unknown outputs on the RTL, 1 on the gate netlist" in lines
    assert sum(line.startswith("RTL: FAIL") for line in lines) == rtl
    assert sum(line.startswith("gate netlist: FAIL") for line in lines) == gates


def test_clean_views_give_zero(tmp_path):
    assert logic.report(*logs(tmp_path))[-2:] == ["failures = 0", "unknown_outputs = 0"]


@pytest.mark.parametrize("view", [0, 1])
def test_view_without_summary_fails(tmp_path, view):
    paths = logs(tmp_path)
    with open(paths[view], "w") as handle:
        handle.write("bench stopped by its watchdog at 1000000000.000 ns\n")
    with pytest.raises(MeasureError, match="did not end"):
        logic.report(*paths)


@pytest.mark.parametrize("line", ["failures = 3x", "failures = ", "chopping periods checked: many",
                                  "failures = 0\nfailures = 0"])
def test_garbled_or_repeated_summary_fails(tmp_path, line):
    paths = logs(tmp_path)
    with open(paths[1], "w") as handle:
        handle.write(f"chopping periods checked: 3494\n{line}\n")
    with pytest.raises(MeasureError):
        logic.report(*paths)


def test_reset_test_without_samples_fails(tmp_path):
    paths = logs(tmp_path)
    reset_log(tmp_path, "reset_gates.log", 0, samples=0)
    with pytest.raises(MeasureError, match="garbled"):
        logic.report(*paths)


def test_missing_log_fails(tmp_path):
    paths = logs(tmp_path)
    paths[1] = str(tmp_path / "absent.log")
    with pytest.raises(MeasureError, match="missing"):
        logic.report(*paths)
