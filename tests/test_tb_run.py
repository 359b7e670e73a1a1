"""Testbench runner tests"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tb"))
import run  # noqa: E402


def test_figure_read():
    print("checking a count printed among other lines")
    output = "seqbench: reset\n120.5 ns: reset: rclk rose 1 times in an idle cycle\nfailures = 12\n"
    assert run.figure(output, "failures") == 12


@pytest.mark.parametrize("output", ["seqbench: reset\n",
                                    "failures = 0\nfailures = 3\n",
                                    "failures = x\n",
                                    "unknown_outputs = 0\n"])
def test_missing_or_garbled_figure_fails(output):
    print(f"checking the output {output!r}")
    with pytest.raises(run.BenchError):
        run.figure(output, "failures")
