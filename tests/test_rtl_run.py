"""The RTL runner passes a bench's failure count on and refuses a bench that does not end with exactly one."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

BENCH = """`timescale 1ns / 1ps
module probe_tb;
    initial begin
        #10;
        {body}
        $finish(0);
    end
endmodule
"""


def run_probe(tmp_path, body):
    (tmp_path / "tests/rtl").mkdir(parents=True)
    shutil.copy(ROOT / "tests/rtl/run", tmp_path / "tests/rtl/run")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    (tmp_path / "tests/rtl/probe_tb.sv").write_text(BENCH.format(body=body))
    return subprocess.run([tmp_path / "tests/rtl/run", "probe_tb"], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path / "work")})


@pytest.mark.parametrize("count", [0, 7])
def test_count_is_passed_on(tmp_path, count):
    done = run_probe(tmp_path, f'$display("failures = {count}");')
    assert done.returncode == 0
    assert done.stdout.splitlines() == [f"failures = {count}"]


@pytest.mark.parametrize("body", [
    "",
    '$display("failures = two");',
    '$display("failures = 2 of 5");',
    '$display("failures: 0");',
    '$display("failures = 0"); $display("failures = 0");',
    '$fatal(1, "watchdog");',
    "undeclared = 1;",
], ids=["missing", "garbled", "trailing", "colon", "twice", "watchdog", "compile"])
def test_bad_bench_fails(tmp_path, body):
    assert run_probe(tmp_path, body).returncode != 0
