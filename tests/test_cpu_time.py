# ------------------------------------------------------------------------------
# test_cpu_time.py
# CPU time of the sign-off run folders
# ------------------------------------------------------------------------------

import os

import pytest

from biaxel import cpu_time

TICKS = os.sysconf("SC_CLK_TCK")


def stat_line(name, user, system):
    fields = ["S", "1", "1", "1", "0", "-1", "0", "0", "0", "0", "0", str(user), str(system), "0", "0"]
    return f"4242 ({name}) " + " ".join(fields)


def test_cpu_seconds_adds_user_and_system():
    assert cpu_time.cpu_seconds(stat_line("ngspice", 3 * TICKS, TICKS)) == pytest.approx(4.0)


def test_cpu_seconds_reads_a_name_with_spaces_and_parentheses():
    assert cpu_time.cpu_seconds(stat_line("a (b) c", 0, 2 * TICKS)) == pytest.approx(2.0)


@pytest.mark.parametrize("text", ["", "4242 ngspice S 1 1", stat_line("ngspice", "x", 1)])
def test_cpu_seconds_garbled_fails(text):
    with pytest.raises(ValueError):
        cpu_time.cpu_seconds(text)


def test_sample_keeps_processes_below_the_root(tmp_path):
    proc = tmp_path / "proc"
    command_run = "/work/a/build/signoff/biaxel/spec/model/tt"
    for pid, cwd, user, environ in ((11, "/work/a/build/x", 5, b""), (12, "/work/ab/y", 7, b""),
                                    (13, "/work/a", 2, b"HOME=/\0SIGNOFF_DIR=" + command_run.encode() + b"\0"),
                                    (14, "/work/a", 3, b"HOME=/\0")):
        folder = proc / str(pid)
        folder.mkdir(parents=True)
        (folder / "cwd").symlink_to(cwd)
        (folder / "stat").write_text(stat_line("ngspice", user * TICKS, 0))
        (folder / "environ").write_bytes(environ)
    (proc / "self").mkdir()
    found = cpu_time.sample("/work/a", proc)
    assert found == {11: ("/work/a/build/x", pytest.approx(5.0)), 13: (command_run, pytest.approx(2.0)),
                     14: ("/work/a", pytest.approx(3.0))}


def test_by_run_sums_a_command_bench_and_parts_faults():
    folders = [
        ("/c/build/signoff/biaxel/spec/model/tt/integrator_high", 60.0),
        ("/c/build/signoff/biaxel/spec/model/tt/channel_pair", 300.0),
        ("/c/build/signoff/biaxel/spec/channel/ss_hot", 700.0),
        ("/c/build/signoff/biaxel/faults/c0_double_model/run/spec/model/tt/core_dark", 30.0),
        ("/c/build/signoff/biaxel/faults/c0_double_model/clean-spec/x", 4.0),
        ("/var/tmp/signoff-1/c", 9.0),
    ]
    totals = cpu_time.by_run(enumerate(folders))
    assert totals[("biaxel", "", "model", "tt")] == pytest.approx(360.0)
    assert totals[("biaxel", "", "channel", "ss_hot")] == pytest.approx(700.0)
    assert totals[("biaxel", "c0_double_model", "model", "tt")] == pytest.approx(30.0)
    assert totals[("", "c0_double_model", "other", "")] == pytest.approx(4.0)
    assert totals[("", "", "other", "")] == pytest.approx(9.0)


def test_table_puts_the_largest_bench_first_in_either_order():
    small = (("biaxel", "", "reset", "tt"), 10.0)
    large = (("biaxel", "", "channel", "tt"), 600.0), (("biaxel", "", "channel", "ff_hot"), 500.0)
    for totals in (dict([small, *large]), dict([*large, small])):
        rows = cpu_time.table(totals)
        assert [row[0][2] for row in rows] == ["channel", "reset"]
        assert rows[0][2] == pytest.approx(1100.0)


def test_table_adds_samples_and_conditions_under_their_corner():
    totals = {("biaxel", "", "autozero", "tt_sample_1"): 60.0, ("biaxel", "", "autozero", "tt_sample_2"): 50.0,
              ("biaxel", "", "powerup", "ss_cold_order_0"): 30.0, ("biaxel", "", "powerup", "ss_cold_order_1"): 20.0,
              ("biaxel", "", "powerup", "ss_hot_order_0"): 7.0}
    rows = {row[0][2]: row[1] for row in cpu_time.table(totals, ["tt", "ss_cold", "ss_hot"])}
    assert rows["autozero"] == {"tt": pytest.approx(110.0)}
    assert rows["powerup"] == {"ss_cold": pytest.approx(50.0), "ss_hot": pytest.approx(7.0)}


@pytest.mark.parametrize("text", ["", "12\tnot-a-number\t/c", "12 3.0 /c", "x\t3.0\t/c"])
def test_read_log_missing_or_garbled_fails(text):
    with pytest.raises(ValueError):
        cpu_time.read_log(text)


def test_table_command_prints_minutes_and_keeps_a_process_once(tmp_path, capsys):
    first, second = tmp_path / "first.tsv", tmp_path / "second.tsv"
    first.write_text("5\t30.00\t/c/build/signoff/biaxel/spec/channel/tt\n")
    second.write_text("5\t120.00\t/c/build/signoff/biaxel/spec/channel/tt\n"
                      "6\t60.00\t/c/build/signoff/biaxel/spec/channel/tt/sub\n")
    assert cpu_time.main(["table", str(first), str(second)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split("\t")[:4] == ["biaxel", "-", "channel", "3.0"]
    assert lines[-1].endswith("3.0")
