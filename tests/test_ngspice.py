import pytest

from sapquell import measure, ngspice

CLEAN = f"""* divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
print v(b)
{ngspice.CPU_LINE}
.endc
.end
"""


def test_a_clean_run_gives_its_cpu_seconds(tmp_path):
    seconds = ngspice.run(tmp_path / "clean", CLEAN)
    assert 0.0 <= seconds < 10.0
    assert "v(b) = 5.0" in (tmp_path / "clean" / "run.log").read_text()


def test_an_error_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="ngspice failed"):
        ngspice.run(tmp_path / "error", CLEAN.replace("r2 b 0 1k", "m1 b b 0 0 nomodel"))


def test_a_run_without_its_cpu_line_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no CPU time"):
        ngspice.run(tmp_path / "quiet", CLEAN.replace(ngspice.CPU_LINE, ""))


def test_the_cpu_line_follows_what_was_printed_before_it(tmp_path):
    printed = "\n".join(f"echo figure_{index} = {index}.25" for index in range(600))
    ngspice.run(tmp_path / "long", CLEAN.replace("op\n", f"op\n{printed}\n"))
    lines = (tmp_path / "long" / "run.log").read_text().splitlines()
    figures = [line for line in lines if line.startswith("figure_")]
    assert figures == [f"figure_{index} = {index}.25" for index in range(600)]
    cpu = [index for index, line in enumerate(lines) if line.startswith("cpu_seconds = ")]
    assert len(cpu) == 1 and cpu[0] > lines.index(figures[-1])


def test_a_run_past_its_time_fails(tmp_path):
    slow = CLEAN.replace("op\n", "shell sleep 5\nop\n")
    with pytest.raises(measure.MeasureError, match="ran past"):
        ngspice.run(tmp_path / "slow", slow, timeout=0.5)


def test_runs_side_by_side_add_up_and_report_every_failure(tmp_path):
    decks = {tmp_path / "one": CLEAN, tmp_path / "two": CLEAN}
    assert ngspice.run_all(decks) >= 0.0
    broken = {tmp_path / "three": CLEAN.replace("r2 b 0 1k", "m1 b b 0 0 nomodel"), tmp_path / "four": CLEAN,
              tmp_path / "five": CLEAN.replace(ngspice.CPU_LINE, "")}
    with pytest.raises(measure.MeasureError) as failure:
        ngspice.run_all(broken)
    assert "three" in str(failure.value) and "five" in str(failure.value) and "four" not in str(failure.value)


def test_converter_includes_name_every_part(tmp_path):
    lines = ngspice.converter_includes("header.sp", "netlist.sp", "logic.sp")
    assert lines[0] == ".include header.sp" and lines[1] == ".include netlist.sp"
    assert lines[2].endswith("sky130_fd_sc_hd.spice") and lines[3].endswith("circuit/sapquell.sp")
    assert lines[4] == ".include logic.sp"


def test_converter_includes_put_views_first():
    lines = ngspice.converter_includes("header.sp", "netlist.sp", "logic.sp", "views.sp")
    assert lines[:3] == [".include header.sp", ".include views.sp", ".include netlist.sp"]
    assert not any(line.endswith("sky130_fd_sc_hd.spice") for line in lines)
    assert lines[3].endswith("circuit/sapquell.sp") and lines[4] == ".include logic.sp"
