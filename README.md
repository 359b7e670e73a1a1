# sram64x4

sram64x4 is a 64-word by 4-bit synchronous SRAM hard macro on SKY130 for the
register file of an IoT sensor chip. It runs from 1.62 V to 1.98 V over
-40 C to 85 C with a 50 MHz clock, and reads within 6 ns of the rising clock
edge at the worst corner. Each of its four StrongARM sense amplifiers has its
two input devices in separate p-wells over deep n-well. A static code per
amplifier forward-biases one of the two wells from a shared res_high_po
string, which trims the amplifier's offset in production. The delivered
macro carries the sequencer built without the power-up trim search, so its
codes always come from the trim[15:0] pins.

Every block is a transistor-level SPICE subcircuit on the kit's devices, and
the read and write sequencer is SystemVerilog, placed and routed in
sky130_fd_sc_hd cells by the OpenROAD flow.

```
 clk rst_n ce we addr din test_en          trim_en trim[15:0]     ta_p ta_n
   |                                           |        |             |
 +-v-------------------------+          +------v------+ |      +------v------+
 | sequencer (kit cells)     |          | trim_string | |      | test_switch |
 +--+-------+-------+--------+          +------+------+ |      +------+------+
    | a     | rclk  | wclk, din_l, tm          | t1..t7 |             | dl, dlb
    |   +---v-------v--+              +--------v--------v-+           |
    |   | sense_timer  |              | well_bias (x4)    |           |
    |   +--+-----+--+--+              +--------+----------+           |
 +--v------v-+   |  | sae                      | pwa, pwb             |
 |row_decoder|   |  +--------------->+---------v----------+<----------+
 +--+--------+   | pre_n             | sense_columns (x4) |
    | wl         |                   +---------+----------+
 +--v------------v----------+                  | out, outb
 | bitcell_array 16 x 16    |        +---------v----------+
 | precharge (x16)          |        | output_latch (x4)  |--> q[3:0]
 +--+-----------------------+        +--------------------+
    | bl, blb                                  ^
 +--v------------------------+  dl, dlb        |
 | column_mux, write drivers |-----------------+
 +---------------------------+
```

## Results

The Datasheet (under `doc/`) gives the pins, cycles, currents and trim
procedure for users, with every row below and the trim codes chosen for each
sample.

Every figure below is from one run: `make test` through `.ci/run` on a clean
clone of this repository at commit bf24bec, with an empty HOME, on six cores
(`taskset -c 0-5`). Its `signoff run` of `signoff/sram64x4.toml` ended in
SIGNOFF PASS, with 35 of 35 rows met and 4 of 4 planted faults caught, and
that of `signoff/sense_columns.toml` also ended in SIGNOFF PASS. The pending
list printed at the end held the project's row ci_wall_time (below) and the
parts of the power-up search that are not in CI (Power-up trim search).

The column Netlist says what each bench simulated.

| Netlist | Meaning |
|---|---|
| extracted, routed | sense_columns as Magic extracts it from the drawn layout (capacitance only), the sequencer as routed by the flow without the power-up search, with each net's routed capacitance, every kit standard cell as Magic extracts it from the kit's own layout (capacitance only), and every other block as its schematic |
| extracted | the sense slice, with sense_columns and its kit buffer and loads extracted, and the trim string, well bias, test switch and output latch as schematics |
| schematic | the bitcell bench, which holds no drawn block of its own (its kit drivers are extracted) |
| model | the real-number model with parameters from block runs at the same corner, against the transistor read on the extracted, routed netlist |
| logic | the sequencer's RTL with the kit's functional cell models in Icarus, or its routed netlist timed in OpenSTA |

signoff's own table calls every row "met on the schematic", because the macro
as a whole is not drawn. The corners are tt (1.8 V, 27 C), ss (1.62 V,
-40 C, high res and cap), ff (1.98 V, 85 C, low res and cap), sf (1.98 V,
85 C) and fs (1.62 V, -40 C). Limits are the specification's, and rows
marked "project" are the project's own.

| Row | Limit | Result | Bench, corners | Netlist |
|---|---|---|---|---|
| function_typical, function | 0 errors | 0 errors at every corner | march, all five | extracted, routed |
| access_time | at most 6 ns | 2.204 tt, 3.297 ss, 1.674 ff, 1.944 sf, 2.712 fs (ns) | read, all five | extracted, routed |
| bitline_differential | at least 50 mV | 566.6 mV | bitline, ss | extracted, routed |
| offset_trimmed | within 6 mV | -2.57 to +2.64 mV over 30 samples of four amplifiers | trim, tt | extracted |
| offset_untrimmed (stretch) | reported | -22.19 to +20.31 mV over the same samples | trim, tt | extracted |
| trim_range_positive | at least 30 mV | 36.50 tt, 33.13 ss, 39.63 ff, 39.25 sf, 33.88 fs (mV) | trimrange, all five | extracted |
| trim_range_negative | at most -30 mV | -36.38 tt, -33.13 ss, -39.63 ff, -39.38 sf, -33.88 fs (mV) | trimrange, all five | extracted |
| trim_step | at most 8 mV | 5.50 tt, 5.00 ss, 6.00 ff, 5.88 sf, 5.13 fs (mV) | trimrange, all five | extracted |
| well_current | at most 1 uA | 0.89 nA on the biased pwa wells, 0.43 nA on the biased pwb wells | wellcurrent, ff | extracted |
| supply_current | at most 120 uA | 114.95 uA | power, tt | extracted, routed |
| standby_current (stretch) | at most 10 uA | 8.45 uA | standby, ff | extracted, routed |
| model_agreement | within 10 % | -1.33 tt, -1.14 ss, +0.53 ff, -0.32 sf, -2.09 fs (%) | model, all five | model |
| sequencer_bench | 0 failures | 0 failures in 574 checked reads and 14 searches | seqbench | logic |
| sequencer_reset | 0 unknown outputs | 0 | seqreset | logic |
| flow_setup_slack_slow, flow_hold_slack_slow | at least 0 ns | 0.843 ns setup, 0.819 ns hold | flow, ss_n40C_1v60 Liberty | logic |
| flow_setup_slack_fast, flow_hold_slack_fast | at least 0 ns | 1.621 ns setup, 0.265 ns hold | flow, ff_n40C_1v95 Liberty | logic |
| flow_route_violations | 0 | 0 | flow | logic |
| model_access_time (project) | at most 6 ns | 2.181 tt, 3.271 ss, 1.689 ff, 1.945 sf, 2.670 fs (ns) | model, all five | model |
| write_disturb (project) | 0 errors | 0 at every corner | disturb, all five | extracted, routed |
| supply_current_write_read (project) | at most 120 uA | 108.50 uA | power_write_read, tt | extracted, routed |
| q_glitch (project) | at most 10 % of vdd | 0.019 to 0.047 % (ff the largest) | read, all five | extracted, routed |
| well_skew (project) | at most 7 mV | 4.56 tt, 3.11 ss, 5.75 ff, 5.03 sf, 4.03 fs (mV) | read, all five | extracted, routed |
| access_time_ss_hot (project) | at most 6 ns | 3.455 ns | read, ss at 85 C | extracted, routed |
| test_mode_decisions, test_mode_readback (project) | 0 errors | 0 at every corner | testmode, all five | extracted, routed |
| test_mode_tester_current (project) | at most 2 uA | 0.47 to 0.50 uA (tt the largest) | testmode, all five | extracted, routed |
| trim_step_rising (project) | at least 1 mV | 5.00 mV | trimrange, tt | extracted |
| offset_rate (project) | within 1 mV | -0.50 to +0.57 mV | trim, tt | extracted |
| cell_read_snm (project) | sigma/mean at most 0.25 | 0.046 to 0.059 | cell, all five, 30 samples | schematic |
| cell_read_snm_floor (project) | at least 100 mV | 285.7 mV, worst sample at sf | cell, all five, 30 samples | schematic |
| cell_write_margin (project) | sigma/mean at most 0.25 | 0.050 to 0.110 | cell, all five, 30 samples | schematic |
| cell_read_flips, cell_write_failures (project) | 0 | 0 in every sample | cell, all five, 30 samples | schematic |
| cell_write_margin_sf_cold (project) | sigma/mean at most 0.25 | 0.060 | cell, sf at 1.62 V and -40 C, 30 samples | schematic |

model_agreement is the specification's row, locked with its limits, while
model_access_time, which holds the model's own access to 6 ns, is the
project's.

supply_current meets its limit by 5.05 uA, and supply_current_write_read, a
write and a read of the same word in turn with every clocked input launched
by a kit host register, by 11.50 uA, both with every kit cell extracted from
the kit's layout (Design notes, Kit cells extracted raised the supply
current).

The four planted faults of the macro were each applied to a copy of the
project in the same run, and each failed its row.

| Fault | Row | Faulted figure |
|---|---|---|
| replica_load_long_model | model_access_time | 9.053 ns at ss from the model against 8.943 ns from the bench's transistor read (unfaulted 3.271 ns and 3.309 ns), and 7.392 ns at fs |
| trim_sign_swapped | trim_step_rising | -5.5 mV at tt, against 5.0 mV unfaulted |
| write_gate_we_inverted | sequencer_bench | 8529 failures |
| search_keeps_far_setting | sequencer_bench | 2088 failures, the first in the case of a boundary on each side of every half-way point, where trim_q kept the upper setting |

`tests/faults/replica_load_long.patch` types all three read replica loads of
the sense timer ten times long, and the model bench's own transistor read
shows the faulted access beside the model's (5.941 tt, 8.943 ss, 4.588 ff,
5.312 sf, 7.488 fs, in ns). `signoff run signoff/sense_columns.toml` caught
`tap_strap_open` in its lvs check. The figures at the seven crossings of
corner, supply and temperature are in Crossings (under `doc/`), from the runs
named there.

### CI time

The whole `.ci/run`, which installs the Python packages, runs `make all` and
then `make test`, took 94.6 minutes of wall time on six cores and 439.7 CPU
minutes (26133 s user and 247 s system), with this command in a clean clone
at commit bf24bec:

```
HOME=$(mktemp -d) taskset -c 0-5 /usr/bin/time -v bash .ci/run
```

The model's sweeps (`make model-sweep` and `make model-search`) ran on the
machine's other two cores for the first hour. The spec stage of
`signoff/sram64x4.toml` took 68.1 minutes and its faults stage 23.7 minutes.
The run's benches took, as the sum of each run's time from its deck to its
last log, 151.1 minutes for the trim, 127.5 for the march, 27.8 for the
trimrange, 22.0 for the cell bench, 21.2 for the model, 20.4 for the read,
10.6 for the disturb, 10.5 for testmode, 4.3 for the power bench, 3.1 for
power_write_read, 3.5 for the bitline, 2.9 for standby and 0.8 for
wellcurrent. This machine is slower than the one of the earlier runs: there
the trim's sample 1 took 293.2 CPU seconds with the kit's SPICE and 312.4
with the kit cells extracted, run side by side on an otherwise idle machine,
against 209 s for the same cycles at commit 1d7a3d7, and the power bench
280 s and 335 s on the sequencer of commit abc1da5 (Design notes, CI run with the kit cells
extracted). The earlier runs took 317.0 CPU minutes at commit 1d7a3d7 on
five cores, and 131.3 minutes and 251.3 CPU minutes on two cores at commit
f23c7e0. No two-core or 8-core run was made at commit bf24bec.

The run is over the bounds that the CI budget sets (about 225 CPU minutes,
105 minutes on two cores and 30 minutes on 8), and at 439.7 CPU minutes it
would take well over CI's own limit of 120 minutes on a two-core machine, so
it stands in `signoff/pending` as the project's row ci_wall_time, with three
recorded attempts and its best figures. The trim bench's procedure cannot
change without moving offset_rate by more than a tenth of its margin, and
the march cannot grow its step without moving q edges by up to 0.1 ns. The
cuts of each attempt, and those left out because they moved a figure by
more than a tenth of its row's margin, are in the design notes (Benches too
slow for the CI budget, Trim bench cost, Model bench cut for the CI budget,
Third cut of the CI time).

### Release run

`signoff run --release` was last run on both configurations in a clean
clone at commit 52458b2, with `--out build/release/NAME`, and with no other
simulation on the machine. It was not run at commits f82c08d or f23c7e0. Its last lines
were:

```
SIGNOFF PASS sense_columns: 6 passed; not applicable: lef, rebuilt, goals
SIGNOFF PASS sram64x4: 4 passed; not applicable: logic, liberty, arcs, reference, goals
```

The macro's run met 33 of 33 rows in 42.9 minutes and caught 4 of 4 faults
in 14.7 minutes. No release is cut from it, because the project's own row
ci_wall_time stood in `signoff/pending` then, with one recorded attempt, and
stands there still, with three, and signoff does not judge that row. The release run at commit c2e4e31
before it ended in SIGNOFF FAIL for sram64x4, because the kernel's
out-of-memory handler killed four of its ngspice runs while other
whole-macro simulations ran beside it. A whole-macro ngspice run takes about
2.4 GB, so a release run needs the machine to itself.

## Getting started

You need the chip image of this project's machines: ngspice 45, Yosys with
read_slang, Icarus Verilog, OpenROAD and OpenSTA with the OpenROAD flow
scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, a Python with
the klayout module (`$PYTHON_EXE`), and `signoff`, the project's sign-off
command. `signoff` judges every bench against the
specification's limits, and only a run whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list in `signoff/pending`.

```
python3 -m pip install -r requirements.txt && make all
make test
```

The first command installs the Python test runner and plotting packages,
places and routes the sequencer twice and writes its routed netlists with their wire
loads into `build/sequencer.spice` (without the power-up search, for the whole-macro
benches) and `build/sequencer_search.spice` (with it), regenerates the array and stimulus files under `build/`, and draws the sense
amplifiers into `build/gds/sense_columns.gds` (`make layout`). The second runs
the pytest tests, then `signoff run` on each configuration in `signoff/`, then
prints the open items. `make sim` runs the march at the typical corner alone.
`make model-params` rewrites the real-number model's typical parameters
(`model/tt.params`) from the model bench at tt, and `make model-sweep` writes
the model's tables under `doc/tables/` (Real-number model, under `doc/`).

## Pins

| Pin | Direction | Function |
|---|---|---|
| clk | input | clock, rising edge |
| rst_n | input | asynchronous reset of the sequencer, active low |
| ce | input | cycle enable |
| we | input | write when high, read when low |
| addr[5:0] | input | word address (addr[3:0] row, addr[5:4] column group) |
| din[3:0] | input | write data |
| q[3:0] | output | read data, held until the next read |
| trim_en | input | connects the trim string to vdd |
| trim[15:0] | input | static trim, trim[4i+3] sign and trim[4i+2:4i] code of amplifier i |
| trim_auto | input | no effect in the delivered macro, which has no power-up search |
| trim_done | output | follows rst_n |
| trim_q[15:0] | output | follows trim[15:0] |
| test_en | input | test mode |
| ta_p, ta_n | analog | tester inputs onto every amplifier in test mode, held at vdd - 50 mV (the read common mode) while trimming |
| vdd, vss | supply | 1.8 V and ground |

Inputs are captured in latches that are transparent while clk is low, so they
must be stable before the rising edge, and they may change at any time while
clk is high. Bit b of a word is stored in column 4b + addr[5:4] of row
addr[3:0], so a word of all zeros next to a word of all ones forms the
physical checkerboard.

## Trimming the offset

You trim the four amplifiers together in test mode. Stop the clock after a
read, raise test_en, and drive ta_p and ta_n from the tester (the benches
model it as a 50 Ohm source and 1 pF of pin and pad) about a common mode of
vdd - 50 mV, the common mode of a read. Then:

1. Assert trim_en and run read cycles for at least 3 us (150 cycles at
   50 MHz) before the first decision, and again after every change of setting,
   because the shared taps settle more slowly than the wells (Design notes,
   Shared taps drifted after the clock started).
2. With ta_p equal to ta_n, step each amplifier from sign 1, code 7 upward
   until its output flips.
3. Measure the offset at the flipping setting and at the one below it, and
   keep the setting with the smaller magnitude.
4. Take an odd number of decisions at every point and keep the majority,
   because a latch near balance decides by its own noise on silicon.

`trim/trim.py` runs this procedure on the sense slice. It measures the
untrimmed offsets first and starts the scan at the setting where they predict
that every amplifier still reads 1, or from the most negative setting if one
reads 0 there. That saves half the steps and keeps the same settings. The bench takes one decision a point (`--votes 1`) because the
transient is noiseless, and it measures the trimmed offset again with sae on
every cycle and on every fourth cycle. A trim run took 244 to 349 CPU seconds
a sample in the bf24bec run.

## Power-up trim search

The delivered macro does not run the power-up search, because its sequencer
is built without it. In the sequencer built with the search
(`build/sequencer_search.spice`), trim_auto and trim_en high when rst_n rises
make the macro trim itself in 1,018 clock cycles and raise trim_done
(Datasheet, Power-up trim search). Each
amplifier runs its own successive approximation over the 14 half-way
voltages between neighbouring taps, deciding with both inputs held at
vdd - 50 mV by the calibration level (`spice/cal_level.spice`) through the
test switch. These parts are built and checked:

| Part | Where | Check |
|---|---|---|
| search, mode register, trim_q and trim_done | `rtl/sequencer.sv` | seqbench and seqreset around the model, `make sequencer` (routed with the search), the planted fault `search_keeps_far_setting` |
| half-way voltages m1 to m7 | `spice/trim_string.spice` | model bench (half1_mv to half7_mv in `model/tt.params`) |
| fifth select level, half | `spice/well_bias.spice` | trimrange, wellcurrent and the read at tt with half low; `make settle` |
| calibration level | `spice/cal_level.spice`, `spice/test_switch.spice` | testmode and the read at tt with cal low |
| residual over random offsets | `model/search_sweep.py` | `make model-search` |
| the search on transistors | `trim/trimsearch.py` | `make trimsearch`, outside CI |

The search's rows are the project's and run outside CI, from `make
trimsearch` at commit 1d7a3d7 (two mismatch samples at tt, the sense path
with sense_columns extracted and the sequencer as routed with the search):

| Row | Limit | Result |
|---|---|---|
| trim_search_residual | within 4 mV | -3.19 to +2.56 mV over eight amplifiers, measured at the chosen codes with `trim/trimsearch.py --codes` on the same deck and draw |
| trim_search_settle | at most 2 mV | no figure: both runs stopped at this check (Design notes, Search on transistors) |
| trim_search_cycles | at most 1,069 cycles | 1,018.8 cycles on both samples |

The macro is delivered without the search, because the search's cells more
than doubled the CPU time and memory of every whole-macro bench, and the
transistor search takes about two CPU hours a sample. Both stand in
`signoff/pending` (Design notes, Search cells in the whole-macro benches and
Search on transistors). `make trim-common-mode` measures the offset at both
common modes and `make settle` the wells' settling, which set the decision
point and the settle counts (Design notes).

## Layout

![sense_columns layout](doc/sense_columns.png)

sense_columns is drawn by `layout/sense_columns.py`, a short klayout.db
script, and plotted by `layout/plot_layout.py`. Each amplifier has its own
deep n-well, ringed by n-well on vdd and split by an n-well stripe into the
isolated p-wells pwa and pwb. Each input device sits alone at the centre of
its p-well, 3.2 um from every well edge, with a dummy on each side and p-taps
on a 2 um grid strapped to the well's port. The dummies have gate, source and
drain on the well, so LVS drops them. The tail, latch and reset devices sit
above the deep n-well, mirrored about the amplifier's axis. The four
amplifiers are copies of one cell at a pitch of 26 um, and the block measures
104 um by 24.6 um. Every port is labelled on metal in the top cell: the
inputs and well straps at the bottom edge on met2, the outputs at the top edge
on met2, sae on met3, vdd and vss on met1.

The models configuration gives sense_columns its layout, so every bench of
`signoff/sram64x4.toml` simulates it as Magic extracts it (capacitance only),
with the project's other blocks as schematics and the kit's cells extracted
from the kit's layouts. `signoff/sense_columns.toml` judges the
block alone. Its decision bench (`benches/sense_decide.sp`) drives each
amplifier with 10 mV of either sign through 5 kOhm and 70 fF on each input, at
a common mode of vdd - 50 mV, with each well on 33 kOhm to ground, and
decides three times. The results below are from the same `make test` run as
the table under Results, whose `signoff run signoff/sense_columns.toml` ended
in SIGNOFF PASS. The decision rows simulate the extracted block.

| Check or row | Limit | Result |
|---|---|---|
| drc, KLayout deck and Magic's full rules | no violation | none |
| lvs | match | 44 devices and 27 ports match |
| decide_time | at most 2 ns | 1.17 ns tt, 1.37 ns ss, 0.98 ns ff |
| decide_errors | 0 | 0 at every corner |
| tap_strap_open fault | fails lvs | caught |

On the schematic the same bench decides in 0.99 ns at tt, 1.12 ns at ss and
0.83 ns at ff. The drawn block loads sae with 27.9 fF and each of fa, fb, out
and outb with 3.2 to 3.4 fF of wiring.

The extracted block slows the read slightly and leaves the trim as it was.
These figures are from `signoff sim signoff/sram64x4.toml` at tt, with and
without `--schematic`, run before the benches took the routed sequencer.

| Figure | Schematic | Extracted sense_columns |
|---|---|---|
| read access_ns | 1.715 ns | 1.857 ns |
| read well_skew_mv | 3.56 mV | 4.55 mV |
| trimrange shift_positive_mv | 35.6 mV | 36.5 mV |
| trimrange shift_negative_mv | -35.8 mV | -36.4 mV |
| trimrange step_max_mv | 5.38 mV | 5.50 mV |

The well skew rises with the extracted block. The read bench gave 5.96 mV at
ff and 4.99 mV at sf in the f23c7e0 run of the table under Results, against
4.6 mV at ff on the schematic (Design notes, Writes kicked the amplifier
wells) and a limit of 7 mV. Most of the rise comes from the wiring of each
input over its own well, 0.52 fF in the extraction, which the read's falling
data line drives before sae. The tap strap is left open under the gate lead
to avoid a further 0.08 fF. The rest sits at the gate contact and on the lead
across the well margin, and does not shrink on a higher metal (Design notes,
Input wiring coupled the wells).

## Sequencer flow and testbench

The sequencer has three command benches of its own in
`signoff/sram64x4.toml`. Each runs once, because it carries its own corners or
none. You can run one alone with its make target, or through signoff with
`signoff sim signoff/sram64x4.toml BENCH --corner tt`.

| Bench | Make target | Prints | Rows |
|---|---|---|---|
| flow | `make flow` | setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns, route_violations, and the inputs' setup and hold times | flow_setup_slack_slow, flow_hold_slack_slow, flow_setup_slack_fast, flow_hold_slack_fast, flow_route_violations |
| seqreset | `make seqreset` | unknown_outputs | sequencer_reset |
| seqbench | `make seqbench` | every failure with its time and case, then failures | sequencer_bench |

### Place and route

`flow/flow.py` runs the stock OpenROAD flow scripts (`$FLOW_HOME`, platform
sky130hd) on `rtl/sequencer.sv` with `flow/config.mk` and
`flow/constraint.sdc`, in `build/flow`, which it empties first. The flow
synthesizes, places, runs clock-tree synthesis and hold repair, routes and
writes the final layout with two cores, and repairs at the slow (ss_n40C_1v60) and fast
(ff_n40C_1v95) Liberty together. The script then reads the detailed router's
violation count and times the routed netlist with its extracted parasitics in
OpenSTA, once with each Liberty alone. It exits non-zero when a step fails, a
report is missing or a figure can't be read. It takes about one minute. The
flow's own `make lvs` fails as installed and is not used.

The constraints are those that a user of the macro would expect.

| Ports | Constraint |
|---|---|
| clk | 20 ns (50 MHz), driven by a buf_2 |
| rst_n, ce, we, addr, din, test_en | launched by the host's flip-flops on the rising edge, 0 to 8 ns after it, through a buf_2 |
| a, din_l, tm, rd_en | settled 1 ns before the rising edge and held 4 ns after it, into 20 fF |
| rclk, wclk | rising within 2 ns of clk, into 20 fF |
| every path | 5 % early and late derates on cells and nets |

The RTL places three kit clkbuf_4 cells by hand: clock_buffer on clk, which
drives the input latches and the clock gates, and one on each of rclk and
wclk. The flow keeps them, builds a clock tree only for the power-up
search's gated clock, and leaves the ports unbuffered, because each input
already passes a hold buffer (Design notes, Flow replaced the gated clock
buffers, and Kit cells extracted raised the supply current). The flow bench
times the sequencer as the macro carries it, without the power-up search.
In the bf24bec run under Results it gave these figures.

| Figure | Slow | Fast |
|---|---|---|
| setup slack | 0.843 ns | 1.621 ns |
| hold slack | 0.819 ns | 0.265 ns |
| detailed router violations | 0 | |

`make sequencer` routes the sequencer twice: without the search
(`build/sequencer.spice`, POWER_UP_SEARCH=0, for the macro and its benches)
and with it (`build/sequencer_search.spice`, for the search's own bench).
The build with the search gave 0.194 ns and 1.417 ns of setup slack and
0.292 ns and 0.101 ns of hold slack, with no router violation, in the
build of that run. The routed sequencer raises rclk and wclk 1.11 ns after
clk with the slow Liberty, 0.40 ns of it in clock_buffer (OpenSTA on the
routed netlist of commit bf24bec), while the read access budget allows
0.5 ns for the gate and buffer. The transistor benches therefore simulate
the routed netlist, clock buffer and hold buffers included, with each net's
routed capacitance from the flow's SPEF as one capacitor to ground and each
kit cell as Magic extracts it from the kit's layout. `make sequencer` runs
the flow in `build/routed` for that netlist.

The script also prints the setup and hold time of each input against clk,
for the worst bit of each bus. Setup counts both the closing of the input
latch or clock gate and, for a latched input, the path through the open
latch to its output, which must settle 1 ns before the edge. A negative hold
time means that the input may change before the edge.

| Input | Setup, slow (ns) | Hold, slow (ns) | Setup, fast (ns) | Hold, fast (ns) |
|---|---|---|---|---|
| addr | 3.416 | -0.819 | 1.786 | -0.265 |
| din | 3.373 | -0.828 | 1.774 | -0.270 |
| we | 2.716 | -0.966 | 0.823 | -0.345 |
| ce | 2.713 | -1.876 | 0.828 | -0.682 |
| test_en | 3.943 | -1.073 | 1.940 | -0.341 |
| rst_n | 3.943 | -0.954 | 1.940 | -0.333 |

### Reset test

`tb/sequencer_reset_tb.sv` simulates `rtl/sequencer.sv` in Icarus with the
kit's functional cell models (`primitives.v` and `sky130_fd_sc_hd.v`, with
FUNCTIONAL defined and a zero unit delay). It holds rst_n low for four cycles
with every other input but clk unknown, drives the inputs one cycle before it
releases the reset, runs 32 cycles of seeded random inputs, asserts the reset
again in the middle of a cycle with the inputs unknown, and runs 32 more
cycles. From the first rising edge under reset it samples rclk, wclk, tm,
rd_en, a and din_l every nanosecond, prints the time and phase of each output
bit found unknown or floating, and ends with `unknown_outputs = N`, the number
of such bits. `signoff sim` of seqreset gave `unknown_outputs = 0`.

### Testbench around the model

`tb/sequencer_tb.sv` drives the macro's real-number model (`model/sram64x4.sv`,
with the sequencer as `u_sequencer`) with `+params=model/tt.params`. The host
launches each operation 1 ns after a rising edge. For every cycle, the bench
takes the operation from the pins at the rising edge and keeps a reference
memory. It checks q against the reference 6 ns after the edge of each read,
and checks at the end of every cycle that q still holds the last read. On the
sequencer's outputs it checks that rclk rises exactly once in a read cycle and
wclk exactly once in a write cycle, never in an idle or reset cycle, each
with a equal to the cycle's own address (and din_l equal to its data), tm
equal to test_en, and both clocks low again by the end of the cycle. The
cases run in this order:

1. reset held for seven cycles while the host asks for reads and writes
2. a write in the first cycle after reset, then a read of it
3. a write of every word
4. a read right after a write, and a write right after a read, at the same and at different addresses
5. alternating writes and reads in neighbouring words
6. idle cycles with ce low and the other inputs moving
7. reset asserted in the middle of a write cycle, of a read cycle, and of the low phase before a read, which cancels it
8. test-mode entry with ta_p 100 mV above ta_n, then ta_n above ta_p, then ta_p above again, with q following the sign on every amplifier
9. test-mode exit and normal reads of the stored words
10. 600 cycles of seeded random reads, writes and idle cycles
11. a read of every word

Each failure is printed with its time, at the end of its cycle, and its case,
and the bench ends with `failures = N`. `signoff sim` of seqbench checked 574
reads with `failures = 0`. The planted fault
`tests/faults/write_gate_we_inverted.patch` enables the write clock gate with
an inverted we. Applied to a copy of the project in the bf24bec run, it gave
8529 failures in the same bench.

## Project layout

| Folder | Holds |
|---|---|
| spice/ | one block a file, the array generator beside its output, the top level sram64x4.spice |
| benches/ | the macro's ngspice decks and cell bench, the stimulus generator beside its output, the sense slice, and the check that every kit cell a bench uses is extracted from the kit's layout |
| rtl/ | the sequencer, its Yosys script and its netlist writer |
| flow/ | the OpenROAD flow configuration, constraints and script |
| tb/ | the sequencer's reset test, its testbench around the model, the search sweep's testbench, and their runner |
| model/ | the real-number model, its stimulus bench, its command bench with the block runs that set its parameters, its typical parameters, the sweep configuration and script, and the search sweep (`make model-search`) |
| trim/ | the trim procedure, the sense-slice command benches, and the benches and configurations of the power-up search run outside CI (`make trim-common-mode`, `make settle`, `make trimsearch`) |
| signoff/ | the specification's limits, the configurations and the pending list |
| layout/ | the sense_columns layout script and its plot script |
| crossings/ | the configuration of the crossings, which `make crossings` runs outside CI |
| tests/ | pytest tests of the Python measurement code, and the planted faults in tests/faults/ |
| doc/ | datasheet with its generated tables and plots, design review table, design notes, crossings, the real-number model and its tables |
| doc/plots/ | the scripts that write the datasheet's tables and plots from a signoff run and the model tables (`make plots`) |
