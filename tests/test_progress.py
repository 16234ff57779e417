import io
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spice  # noqa: E402


class Clock:
    def __init__(self):
        self.now = 0.0

    def __call__(self):
        return self.now


def reader(stop=440e-9):
    clock, out = Clock(), io.StringIO()
    return spice.Progress("loop progress tt step", stop, out, clock), clock, out


def test_report_gives_the_known_line():
    progress, clock, out = reader()
    progress.feed(" Reference value :  1.10343e-07\r")
    assert out.getvalue() == ""
    clock.now = 31.0
    progress.feed(" Reference value :  2.2e-07\r")
    assert out.getvalue() == "loop progress tt step: 220.0 of 440.0 ns simulated (50 %)\n"


def test_report_split_across_reads():
    progress, clock, out = reader()
    clock.now = 45.0
    progress.feed("No. of Data Rows : 3\n Reference value :  3.3")
    assert out.getvalue() == ""
    progress.feed("e-07\r Reference value")
    assert out.getvalue().splitlines() == [
        "loop progress tt step: 330.0 of 440.0 ns simulated (75 %)"]
    progress.finish()
    assert progress.garbled == 1
    assert "unreadable progress report 'Reference value'" in out.getvalue().splitlines()[1]


def test_lines_come_once_a_period_and_at_the_end():
    progress, clock, out = reader(stop=100e-9)
    for step in range(1, 101):
        clock.now = 0.75 * step
        progress.feed(f" Reference value :  {step * 1e-9:.5e}\r")
    progress.finish()
    lines = out.getvalue().splitlines()
    assert len(lines) == 3
    assert lines[0].endswith(": 40.0 of 100.0 ns simulated (40 %)")
    assert lines[-1].endswith(": 100.0 of 100.0 ns simulated (100 %), ngspice ended")


@pytest.mark.parametrize("text", [" Reference value :  1.1x3e-07\r",
                                  " Reference value :  nan\r",
                                  " Reference value : \r"])
def test_garbled_report_is_written_out(text):
    progress, clock, out = reader()
    progress.feed(text)
    assert progress.garbled == 1
    assert "unreadable progress report" in out.getvalue()
    assert progress.last is None


def test_stop_time_must_be_positive():
    with pytest.raises(ValueError):
        spice.Progress("run", 0.0)
    with pytest.raises(ValueError):
        spice.Progress("run", float("nan"))


def test_ngspice_log_is_the_same_with_progress(tmp_path, monkeypatch, capsys):
    deck = tmp_path / "rc.sp"
    deck.write_text("rc\nV1 a 0 pulse(0 1 0 1n 1n 5n 12n)\nR1 a b 1k\nC1 b 0 1p\n"
                    ".control\nset num_threads=1\ntran 1p 2u 0 10p\n.endc\n.end\n")
    monkeypatch.setattr(spice, "PROGRESS_EVERY_S", 0.0)
    text, code = spice.run_ngspice(deck, tmp_path, ("rc", 2e-6))
    plain = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                           text=True)
    assert code == plain.returncode == 0
    strip = [line for line in text.splitlines() if "Reference value" not in line]
    assert strip == [line for line in (plain.stdout + plain.stderr).splitlines()
                     if "Reference value" not in line]
    lines = capsys.readouterr().err.splitlines()
    assert lines and all(line.startswith("rc: ") for line in lines)
    assert re.fullmatch(r"rc: \d+\.\d of 2000\.0 ns simulated \(\d+ %\), ngspice ended",
                        lines[-1])
