"""Trim search sweep tests"""

import pathlib
import statistics
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import model_params  # noqa: E402
import search_sweep  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model_small.params"


@pytest.fixture(scope="module")
def params():
    return model_params.read_params(str(PARAMS))


def result_lines(offsets, settings, residuals):
    lines = ["search_sweep: 8 offsets from offsets.txt, 2 searches of 1018 cycles each"]
    for position, (offset, setting, residual) in enumerate(zip(offsets, settings, residuals)):
        lines.append(f"result search {position // 4} amplifier {position % 4} offset_mv {offset:.6f} "
                     f"setting {setting} trim_q 0 residual_mv {residual:.6f}")
    lines += [f"searches = {len(offsets) // 4}", "failures = 0"]
    return lines


OFFSETS = [10.0, -3.5, 0.25, 30.0, -12.0, 4.0, 7.75, -0.5]
GOOD = result_lines(OFFSETS, [5, 8, 7, 1, 9, 6, 5, 7], [0.5, 1.0, 0.25, -0.7, -1.2, -0.9, 2.0, -0.5])


def test_draw_repeats_with_its_seed():
    print("checking that both distributions repeat with the fixed seed and change with another")
    for distribution in search_sweep.DISTRIBUTIONS:
        first = search_sweep.draw_offsets(distribution, 400, -35.0, 35.0)
        assert first == search_sweep.draw_offsets(distribution, 400, -35.0, 35.0)
        assert first != search_sweep.draw_offsets(distribution, 400, -35.0, 35.0, seed=search_sweep.SEED + 1)
    uniform = search_sweep.draw_offsets("uniform", 2000, -35.0, 35.0)
    assert -35.0 <= min(uniform) and max(uniform) <= 35.0 and max(uniform) - min(uniform) > 68.0
    normal = search_sweep.draw_offsets("normal", 2000, -35.0, 35.0)
    assert abs(statistics.stdev(normal) - search_sweep.SIGMA_MV) < 0.5
    with pytest.raises(search_sweep.ModelError):
        search_sweep.draw_offsets("triangle", 4, -1.0, 1.0)


def test_residual_equation_on_a_known_case(params):
    print("checking the residual of a 10 mV offset at (sign 1, code 2), (0, 0), (0, 2) and the half-way node 2")
    # 10 - (0.14 * 68 + 0.1 * 0.068^2 V * 1000), and the same form for the other settings
    assert search_sweep.residual_mv(params, 10.0, 5) == pytest.approx(0.0176, abs=1e-9)
    assert search_sweep.residual_mv(params, 10.0, 7) == pytest.approx(10.0, abs=1e-9)
    assert search_sweep.residual_mv(params, 10.0, 9) == pytest.approx(20.6624, abs=1e-9)
    assert search_sweep.residual_mv(params, 10.0, 5, half=True) == pytest.approx(2.5999, abs=1e-9)


def test_search_and_tester_settings_on_known_cases(params):
    print("checking the kept settings, and an offset between the two switch points where they differ")
    assert search_sweep.search_setting(params, 10.0) == 5
    assert search_sweep.tester_setting(params, 10.0) == (5, True)

    # Between settings 4 and 5 the search switches at 12.6225 mV (half-way node at 85 mV), the
    # tester at 12.6514 mV (equal magnitudes), because the curvature bends the half-way offset
    assert search_sweep.search_setting(params, 12.64) == 4
    assert search_sweep.tester_setting(params, 12.64) == (5, True)

    # Beyond the range both keep an end setting
    assert search_sweep.search_setting(params, -60.0) == 14
    assert search_sweep.tester_setting(params, -60.0) == (14, False)
    assert search_sweep.search_setting(params, 60.0) == 0
    assert search_sweep.tester_setting(params, 60.0) == (0, True)


@pytest.mark.parametrize("values", [[-3.0, 2.0, 0.5], [0.5, 2.0, -3.0], [3.0, -2.0, 0.5], [0.5, -2.0, 3.0]])
def test_summary_takes_the_worst_in_either_order(values):
    print(f"checking the summary of {values}")
    figures = search_sweep.summary(values)
    assert figures["largest_mv"] == 3.0
    assert figures["count"] == 3
    assert figures["mean_mv"] == pytest.approx(sum(values) / 3)
    assert figures["beyond_limit"] == 0
    assert search_sweep.summary(values + [-4.5])["beyond_limit"] == 1


def test_summary_needs_two_values():
    print("checking that one residual gives no summary")
    with pytest.raises(search_sweep.ModelError):
        search_sweep.summary([1.0])


def test_results_read():
    print("checking that well-formed testbench output gives every setting and residual in order")
    found = search_sweep.parse_results("\n".join(GOOD) + "\n", OFFSETS)
    assert found[0] == (5, 0.5)
    assert found[7] == (7, -0.5)
    assert len(found) == 8


def replaced(index, line):
    lines = list(GOOD)
    if line is None:
        del lines[index]
    else:
        lines[index] = line
    return "\n".join(lines) + "\n"


BAD_OUTPUTS = {
    "missing result": replaced(3, None),
    "garbled residual": replaced(2, GOOD[2].replace("residual_mv 1.000000", "residual_mv x")),
    "cut short": replaced(4, GOOD[4][:40]),
    "repeated result": replaced(5, GOOD[4]),
    "wrong offset echoed": replaced(1, GOOD[1].replace("offset_mv 10.000000", "offset_mv 10.500000")),
    "setting out of range": replaced(1, GOOD[1].replace("setting 5", "setting 15")),
    "amplifier out of range": replaced(1, GOOD[1].replace("amplifier 0", "amplifier 4")),
    "missing searches": replaced(9, None),
    "missing failures": replaced(10, None),
    "a failure": replaced(10, "failures = 1"),
    "nan residual": replaced(2, GOOD[2].replace("residual_mv 1.000000", "residual_mv nan")),
}


@pytest.mark.parametrize("case", sorted(BAD_OUTPUTS))
def test_missing_or_garbled_line_fails(case):
    print(f"checking that a testbench output with a {case} fails")
    with pytest.raises(search_sweep.ModelError):
        search_sweep.parse_results(BAD_OUTPUTS[case], OFFSETS)


def test_testbench_follows_the_decision_rule(params, tmp_path):
    print("running the testbench in Icarus on eight offsets with the small parameter set")
    image = search_sweep.compile_bench(str(tmp_path))
    offsets = [10.0, 12.64, -60.0, 60.0, -0.01, 0.01, 23.3, -17.9]
    output = search_sweep.simulate(image, str(tmp_path / "run"), str(PARAMS), offsets)
    found = search_sweep.parse_results(output, offsets)
    for offset, (setting, residual) in zip(offsets, found):
        print(f"  {offset:+.2f} mV: setting {setting}, residual {residual:+.4f} mV")
        assert setting == search_sweep.search_setting(params, offset)
        assert residual == pytest.approx(search_sweep.residual_mv(params, offset, setting), abs=1e-5)


def test_testbench_stops_on_a_garbled_offset(tmp_path):
    print("checking that an offsets file with a word in it stops the testbench")
    image = search_sweep.compile_bench(str(tmp_path))
    folder = tmp_path / "run"
    folder.mkdir()
    with pytest.raises(search_sweep.ModelError):
        search_sweep.simulate(image, str(folder), str(PARAMS), [1.0, 2.0, 3.0, float("nan")])
