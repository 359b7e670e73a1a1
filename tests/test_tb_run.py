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


def test_bench_takes_the_model_parameters():
    print("checking the bench's default parameter file and an override")
    assert run.plusargs(run.BENCHES["bench"]) == ["+params=model/tt.params"]
    assert run.plusargs(run.BENCHES["bench"], "tests/cases/model_small.params") == [
        "+params=tests/cases/model_small.params"]
    assert run.plusargs(run.BENCHES["reset"]) == []


@pytest.mark.parametrize("bench, params", [("bench", "tests/cases/none.params"),
                                           ("reset", "model/tt.params")])
def test_missing_or_unused_parameter_file_fails(bench, params):
    print(f"checking {bench} with {params}")
    with pytest.raises(run.BenchError):
        run.plusargs(run.BENCHES[bench], params)
