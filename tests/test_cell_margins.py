"""Bitcell margin bench tests"""

import math
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import cell_margins  # noqa: E402
from cell_margins import BenchError  # noqa: E402

VDD = 1.8
EDGE = 1e-6


def step_inverter(threshold, vdd=VDD, points=19):
    """(input, output) of an ideal inverter switching at threshold over EDGE volts."""
    inputs = sorted({vdd * k / (points - 1) for k in range(points)} | {threshold - EDGE, threshold + EDGE})
    return [(x, vdd if x <= threshold - EDGE else 0.0 if x >= threshold + EDGE
             else vdd * (threshold + EDGE - x) / (2 * EDGE)) for x in inputs]


def clipped_inverter(width, vdd=VDD):
    """Inverter falling linearly from vdd to 0 over width volts about vdd / 2."""
    low, high = (vdd - width) / 2, (vdd + width) / 2
    return [(0.0, vdd), (low / 2, vdd), (low, vdd), (vdd / 2, vdd / 2), (high, 0.0), ((high + vdd) / 2, 0.0), (vdd, 0.0)]


def test_step_butterfly_smaller_lobe_either_side():
    print("checking the butterfly of ideal inverters, smaller lobe on each side")
    snm, lobes = cell_margins.butterfly_snm(step_inverter(0.6), step_inverter(0.9), VDD)
    assert lobes == pytest.approx([0.6, 0.9], abs=1e-4)
    assert snm == pytest.approx(0.6, abs=1e-4)
    snm, lobes = cell_margins.butterfly_snm(step_inverter(1.3), step_inverter(0.9), VDD)
    assert lobes == pytest.approx([0.9, 0.5], abs=1e-4)
    assert snm == pytest.approx(0.5, abs=1e-4)


def test_clipped_butterfly_known_side():
    print("checking the butterfly of linear inverters against (vdd - width) / 2")
    curve = clipped_inverter(0.4)
    snm, lobes = cell_margins.butterfly_snm(curve, curve, VDD)
    assert snm == pytest.approx(0.7, abs=1e-9)
    assert lobes == pytest.approx([0.7, 0.7], abs=1e-9)


def test_butterfly_curve_order_does_not_matter():
    print("checking that swapping the two halves swaps the lobes")
    first, second = step_inverter(0.6), step_inverter(0.9)
    _, lobes = cell_margins.butterfly_snm(first, second, VDD)
    _, swapped = cell_margins.butterfly_snm(second, first, VDD)
    assert swapped == pytest.approx(lobes[::-1], abs=1e-4)


def test_single_stable_point_has_no_margin():
    print("checking a butterfly whose curves cross once")
    weak = [(x, VDD - 0.5 * x) for x in (0.0, 0.6, 1.2, 1.8)]
    assert cell_margins.butterfly_snm(weak, weak, VDD) == (0.0, [])


def test_rising_transfer_curve_fails():
    print("checking a transfer curve that rises")
    rising = [(0.0, 1.8), (0.5, 1.8), (0.6, 1.0), (0.61, 1.5), (1.8, 0.0)]
    with pytest.raises(BenchError):
        cell_margins.butterfly_snm(rising, step_inverter(0.9), VDD)


def test_unsorted_sweep_fails():
    print("checking a butterfly sweep out of order")
    with pytest.raises(BenchError):
        cell_margins.butterfly_snm(step_inverter(0.9)[::-1], step_inverter(0.9), VDD)


def falling_sweep(flip, start_high=True, step=0.1):
    """(bitline, q, qb) from vdd down, with the cell taking the new value at flip volts."""
    rows = []
    level = VDD
    while level > -step / 2:
        held = level > flip + step / 2
        high = held if start_high else not held
        rows.append((level, 1.7 if high else 0.1, 0.1 if high else 1.7))
        level = round(level - step, 6)
    return rows


def held_sweep(start_high=True, step=0.1):
    """The same levels solved from the new value's nodeset, settled in it throughout."""
    return [(level, 0.1 if start_high else 1.7, 1.7 if start_high else 0.1)
            for level, _, _ in falling_sweep(0.5, start_high, step)]


def test_write_margin_both_sides():
    print("checking the write margin with q high and with q low")
    assert cell_margins.write_margin(falling_sweep(0.5), held_sweep(True), VDD, True) == pytest.approx(0.5)
    assert cell_margins.write_margin(falling_sweep(0.8, start_high=False), held_sweep(False), VDD, False) == pytest.approx(0.8)


def test_lower_write_side_is_kept(tmp_path):
    print("checking that the lower side sets the write margin, in both orders")
    for bl, blb in ((0.5, 0.8), (0.8, 0.5)):
        write_dc_files(tmp_path, bl, blb)
        figures = cell_margins.dc_figures(str(tmp_path), VDD)
        assert figures["sides"] == pytest.approx([bl, blb])
        assert figures["write_margin"] == pytest.approx(0.5)


def test_write_sweep_from_wrong_value_fails():
    print("checking a write sweep that starts from the wrong value")
    with pytest.raises(BenchError):
        cell_margins.write_margin(falling_sweep(0.5, start_high=False), held_sweep(True), VDD, True)


def test_write_sweep_that_never_flips_fails():
    print("checking a cell that keeps its value down to 0 V")
    with pytest.raises(BenchError):
        cell_margins.write_margin(falling_sweep(-1.0), held_sweep(True), VDD, True)


def test_write_sweep_that_flips_back_fails():
    print("checking a cell that flips back")
    rows = falling_sweep(0.5)
    rows[-1] = (rows[-1][0], 1.7, 0.1)
    with pytest.raises(BenchError):
        cell_margins.write_margin(rows, held_sweep(), VDD, True)


def test_sagging_held_value_counts():
    print("checking a held value that sags just before the flip")
    rows = falling_sweep(0.5)
    rows[12] = (rows[12][0], 1.0, 0.8)
    assert rows[12][0] == pytest.approx(0.6)
    assert cell_margins.write_margin(rows, held_sweep(), VDD, True) == pytest.approx(0.5)


def test_undecided_held_point_fails():
    print("checking an undecided point after the flip in the sweep of the written value")
    for index in (13, 15):
        held = held_sweep()
        held[index] = (held[index][0], 0.85, 0.95)
        with pytest.raises(BenchError):
            cell_margins.write_margin(falling_sweep(0.5), held, VDD, True)


def test_balance_point_after_flip_counts():
    print("checking old-value points that land on the balance point after the flip")
    rows = falling_sweep(0.5)
    for index in (14, 16):
        rows[index] = (rows[index][0], 0.76, 0.72)
    assert cell_margins.write_margin(rows, held_sweep(), VDD, True) == pytest.approx(0.5)


def test_mismatched_sweep_levels_fail():
    print("checking two write sweeps over different levels")
    with pytest.raises(BenchError):
        cell_margins.write_margin(falling_sweep(0.5), held_sweep(step=0.05), VDD, True)


def test_unsettled_start_fails():
    print("checking a write sweep that starts near the metastable point")
    rows = falling_sweep(0.5)
    rows[0] = (rows[0][0], 1.0, 0.8)
    with pytest.raises(BenchError):
        cell_margins.write_margin(rows, held_sweep(), VDD, True)


def test_rising_write_sweep_fails():
    print("checking a write sweep that rises")
    with pytest.raises(BenchError):
        cell_margins.write_margin(falling_sweep(0.5)[::-1], held_sweep()[::-1], VDD, True)


def cycle_waves(write_widths=(1.5, 1.5), read_widths=(0.7, 0.7), fail_write=None, flip_read=None, bump=0.12):
    """Times, q, qb and wordline of the four operations, with chosen faults."""
    times = [k * 1e-10 for k in range(851)]
    pulses, value, values = [], 1, []
    write_width, read_width = list(write_widths), list(read_widths)
    for index, (kind, data, edge) in enumerate(cell_margins.OPERATIONS):
        width = write_width.pop(0) if kind == "write" else read_width.pop(0)
        rise = edge + 0.8
        pulses.append((rise, rise + width))
        if kind == "write" and fail_write != index:
            value = data
        if kind == "read" and flip_read == index:
            value = 1 - value
        values.append((rise + width, value))
    q, qb, wordline = [], [], []
    for t in times:
        ns = t * 1e9
        state = 1
        for change, level in values:
            if ns >= change:
                state = level
        high = any(a <= ns <= b for a, b in pulses)
        reading = any(a <= ns <= b for (a, b), (kind, _, _) in zip(pulses, cell_margins.OPERATIONS) if kind == "read")
        low_level = bump if reading else 0.0
        q.append(VDD if state else low_level)
        qb.append(low_level if state else VDD)
        wordline.append(VDD if high else 0.0)
    return times, q, qb, wordline


def test_clean_cycles():
    print("checking a clean write, read, write, read")
    result = cell_margins.cycle_results(*cycle_waves(), VDD)
    assert result["read_flips"] == 0
    assert result["write_failures"] == 0
    assert result["write_ns"] == pytest.approx(1.5, abs=0.11)
    assert result["read_ns"] == pytest.approx(0.7, abs=0.11)
    assert result["bump"] == pytest.approx(0.12)


def test_failed_write_counts():
    print("checking a write that leaves the cell unchanged")
    for index in (0, 2):
        result = cell_margins.cycle_results(*cycle_waves(fail_write=index), VDD)
        assert result["write_failures"] == 1


def test_read_flip_counts():
    print("checking a read that flips the cell")
    for index in (1, 3):
        result = cell_margins.cycle_results(*cycle_waves(flip_read=index), VDD)
        assert result["read_flips"] == 1
        assert result["write_failures"] == 0


def test_shorter_pulses_are_kept_in_both_orders():
    print("checking that the shorter wordline pulse of each kind is kept")
    for writes, reads in (((1.5, 1.0), (0.7, 0.4)), ((1.0, 1.5), (0.4, 0.7))):
        result = cell_margins.cycle_results(*cycle_waves(write_widths=writes, read_widths=reads), VDD)
        assert result["write_ns"] == pytest.approx(1.0, abs=0.11)
        assert result["read_ns"] == pytest.approx(0.4, abs=0.11)


def test_missing_wordline_pulse_fails():
    print("checking a run with a wordline pulse missing")
    times, q, qb, wordline = cycle_waves()
    wordline = [0.0 if t > 60e-9 else v for t, v in zip(times, wordline)]
    with pytest.raises(BenchError):
        cell_margins.cycle_results(times, q, qb, wordline, VDD)


def test_cell_not_starting_high_fails():
    print("checking a cycle run that does not start from q high")
    times, q, qb, wordline = cycle_waves()
    q = [0.9 if t < 5e-9 else v for t, v in zip(times, q)]
    qb = [0.9 if t < 5e-9 else v for t, v in zip(times, qb)]
    with pytest.raises(BenchError):
        cell_margins.cycle_results(times, q, qb, wordline, VDD)


def test_cycle_deck_matches_operations():
    print("checking the cycle deck's clock and data edges")
    deck = (ROOT / "benches" / "cell_cycles.sp").read_text()

    def rises(source):
        text = re.search(rf"^{source} \S+ 0 pwl\((.*)\)$", deck, re.M).group(1).split()
        pairs = list(zip(text[::2], text[1::2]))
        return [float(pairs[k - 1][0].rstrip("n")) for k in range(1, len(pairs))
                if pairs[k - 1][1] == "0" and pairs[k][1] == "{vdd}"]

    writes = [edge for kind, _, edge in cell_margins.OPERATIONS if kind == "write"]
    reads = [edge for kind, _, edge in cell_margins.OPERATIONS if kind == "read"]
    assert rises("vwclk") == pytest.approx(writes)
    assert rises("vrclk") == pytest.approx(reads)
    data_rise = rises("vdin")
    assert len(data_rise) == 1 and writes[0] < data_rise[0] < writes[1]
    stop = float(re.search(r"^tran \S+ (\S+)n( 0 \S+n)?$", deck, re.M).group(1))
    assert stop >= cell_margins.OPERATIONS[-1][2] + cell_margins.PERIOD_NS - cell_margins.SETTLE_NS


def write_table(path, rows):
    path.write_text("".join(" ".join(f"{v:.10e}" for v in row) + "\n" for row in rows))


def write_dc_files(folder, bl_flip=0.5, blb_flip=0.8):
    write_table(folder / "cell_butterfly_q.txt", step_inverter(0.9))
    write_table(folder / "cell_butterfly_qb.txt", step_inverter(0.9))
    write_table(folder / "cell_write_bl.txt", [(v, q, v, qb) for v, q, qb in falling_sweep(bl_flip)])
    write_table(folder / "cell_write_blb.txt",
                [(v, q, v, qb) for v, q, qb in falling_sweep(blb_flip, start_high=False)])
    write_table(folder / "cell_write_bl_held.txt", [(v, q, v, qb) for v, q, qb in held_sweep(True)])
    write_table(folder / "cell_write_blb_held.txt", [(v, q, v, qb) for v, q, qb in held_sweep(False)])


def test_dc_figures_from_files(tmp_path):
    print("checking the margins read from sweep files")
    write_dc_files(tmp_path)
    figures = cell_margins.dc_figures(str(tmp_path), VDD)
    assert figures["snm"] == pytest.approx(0.9, abs=1e-4)
    assert figures["write_margin"] == pytest.approx(0.5)


def test_missing_sweep_file_fails(tmp_path):
    print("checking a missing sweep file")
    write_dc_files(tmp_path)
    (tmp_path / "cell_write_blb.txt").unlink()
    with pytest.raises(BenchError):
        cell_margins.dc_figures(str(tmp_path), VDD)


def test_garbled_sweep_file_fails(tmp_path):
    print("checking garbled and short sweep files")
    write_dc_files(tmp_path)
    path = tmp_path / "cell_butterfly_q.txt"
    path.write_text(path.read_text() + "1.0e+00 nan-ish\n")
    with pytest.raises(BenchError):
        cell_margins.dc_figures(str(tmp_path), VDD)
    path.write_text("0.0 1.8\n0.1 nan\n0.2 0.0\n")
    with pytest.raises(BenchError):
        cell_margins.dc_figures(str(tmp_path), VDD)
    path.write_text("0.0 1.8 0.0\n0.1 1.8 0.1\n")
    with pytest.raises(BenchError):
        cell_margins.dc_figures(str(tmp_path), VDD)
    path.write_text("0.0 1.8\n")
    with pytest.raises(BenchError):
        cell_margins.dc_figures(str(tmp_path), VDD)


def test_cycle_figures_from_file(tmp_path):
    print("checking the cycle figures read from a waveform file")
    times, q, qb, wordline = cycle_waves(fail_write=2)
    write_table(tmp_path / "cell_cycles.txt", [(t, a, t, b, t, w) for t, a, b, w in zip(times, q, qb, wordline)])
    result = cell_margins.cycle_figures(str(tmp_path), VDD)
    assert result["write_failures"] == 1
    assert result["read_flips"] == 0


def write_draw(path, values):
    names = ["xpd_q", "xpd_qb", "xpa_q", "xpa_qb", "xpu_q", "xpu_qb"]
    path.write_text("".join(f"@m.xcell.{n}.msky130_fd_pr__nfet_01v8[delvto] = {v:.10e}\n" for n, v in zip(names, values)))


def test_draws_must_agree(tmp_path):
    print("checking the mismatch draws of the two decks")
    values = [-0.0448, 0.0204, -0.0058, -0.0379, 0.0118, -0.0229]
    for name in cell_margins.DRAW_FILES:
        write_draw(tmp_path / name, values)
    cell_margins.check_draws(str(tmp_path))
    write_draw(tmp_path / cell_margins.DRAW_FILES[2], values[:5] + [-0.0230])
    with pytest.raises(BenchError):
        cell_margins.check_draws(str(tmp_path))
    (tmp_path / cell_margins.DRAW_FILES[2]).write_text("no values\n")
    with pytest.raises(BenchError):
        cell_margins.check_draws(str(tmp_path))


def test_garbled_deck_fails(tmp_path):
    print("checking that ngspice errors and missing outputs stop the bench")
    source = tmp_path / "source"
    source.mkdir()
    (source / "bad.sp").write_text("* garbled\nv1 a 0 1\nr1 a 0 notanumber\n.control\nop\n.endc\n")
    with pytest.raises(BenchError):
        cell_margins.run_deck(str(source / "bad.sp"), str(tmp_path), [], [], "test")
    (source / "quiet.sp").write_text("* no output\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n")
    with pytest.raises(BenchError):
        cell_margins.run_deck(str(source / "quiet.sp"), str(tmp_path), [], ["never.txt"], "test")
    cell_margins.run_deck(str(source / "quiet.sp"), str(tmp_path), [], [], "test")


def test_settled_states():
    print("checking the settled-state threshold")
    assert cell_margins.stored(1.7, 0.1, VDD) == 1
    assert cell_margins.stored(0.1, 1.7, VDD) == 0
    assert cell_margins.stored(1.2, 0.5, VDD) is None
    assert math.isclose(cell_margins.SETTLED * VDD, 0.9)
