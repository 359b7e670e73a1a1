# sram64x4

sram64x4 is a 64-word by 4-bit synchronous SRAM hard macro on SKY130 for the
register file of an IoT sensor chip. It runs from 1.62 V to 1.98 V over
-40 C to 85 C with a 50 MHz clock, and reads within 6 ns of the rising clock
edge at the worst corner. Each of its four StrongARM sense amplifiers has its
two input devices in separate p-wells over deep n-well. A static code per
amplifier forward-biases one of the two wells from a shared res_high_po
string, which trims the amplifier's offset in production.

Every block is a transistor-level SPICE subcircuit on the kit's devices, and
the read and write sequencer is SystemVerilog mapped to sky130_fd_sc_hd cells.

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

## Getting started

You need the chip image of this project's machines: ngspice 45, Yosys with
read_slang, Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`, a Python with
the klayout module (`$PYTHON_EXE`), and `signoff`, the project's sign-off
command. `signoff` judges every bench against the
specification's limits, and only a run whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list in `signoff/pending`.

```
python3 -m pip install -r requirements.txt && make all
make test
```

The first command installs the Python test runner, synthesizes the sequencer,
regenerates the array and stimulus files under `build/`, and draws the sense
amplifiers into `build/gds/sense_columns.gds` (`make layout`). The second runs
the pytest tests, then `signoff run` on each configuration in `signoff/`, then
prints the open items. `make sim` runs the march at the typical corner alone.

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
| test_en | input | test mode |
| ta_p, ta_n | analog | tester inputs onto every amplifier in test mode, held at vdd - 50 mV (the read common mode) while trimming |
| vdd, vss | supply | 1.8 V and ground |

Inputs are captured in latches that are transparent while clk is low, so they
must be stable before the rising edge, and they may change at any time while
clk is high. Bit b of a word is stored in column 4b + addr[5:4] of row
addr[3:0], so a word of all zeros next to a word of all ones forms the
physical checkerboard.

## Results

Every figure below comes from the schematic, in runs made before
sense_columns was drawn. The figures on the drawn block are under Layout. The
worst case of each row is from `make test` on a clean clone of this
repository, whose `signoff run` ended in SIGNOFF OPEN with every failure on the
pending list. The figures at each corner are from `signoff sim` runs of the
same benches during development, and agree with it. The corners are tt
(1.8 V, 27 C), ss (1.62 V, -40 C, high res and cap), ff (1.98 V, 85 C, low res
and cap), sf (1.98 V, 85 C) and fs (1.62 V, -40 C). Limits are the
specification's.

| Row | Limit | Result | Bench and corners |
|---|---|---|---|
| function_typical, function | 0 errors | 0 errors at every corner | march, tt ss ff sf fs |
| access_time | at most 6 ns | 1.78 ns tt, 2.64 ns ss, 1.34 ns ff, 1.54 ns sf, 2.20 ns fs | read, all five |
| bitline_differential | at least 50 mV | 510 mV | bitline, ss |
| offset_trimmed | within 6 mV | -0.19 to +5.44 mV over 30 samples of four amplifiers | trim, tt |
| offset_untrimmed | reported | sigma 7.82 mV, -17.2 to +25.9 mV | trim, tt |
| trim_range_positive | at least 30 mV | 35.9 tt, 32.6 ss, 39.4 ff, 38.9 sf, 33.5 fs (mV) | trimrange, all five |
| trim_range_negative | at most -30 mV | -35.4 tt, -32.3 ss, -38.8 ff, -38.0 sf, -32.9 fs (mV) | trimrange, all five |
| trim_step | at most 8 mV | 5.69 tt, 5.13 ss, 6.31 ff, 6.00 sf, 5.38 fs (mV) | trimrange, all five |
| well_current | at most 1 uA | 0.80 nA | wellcurrent, ff |
| supply_current | at most 120 uA | 97.7 uA | power, tt |
| standby_current (stretch) | at most 10 uA | 10.65 uA, unmet | standby, ff |
| write_disturb (project row) | 0 errors | 0 errors at every corner | disturb, all five |
| model_agreement | within 10 % | not built | |
| sequencer and flow rows | 0 failures, no negative slack | not built | |

The open rows and parts are listed in `signoff/pending`, which `make test`
prints.

The march is the longest run. Its 256 cycles took 20.1 minutes of CPU at tt
when it ran alone on an 8-core machine. In `make test` on that machine the
five corners ran side by side with the other benches and took 28 to 29.5
minutes each, and the whole `make test` took about 30 minutes. The march's
bench allows 45 minutes a run.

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

`trim/trim.py` runs this procedure on the sense slice. The bench takes one
decision a point (`--votes 1`) because the transient is noiseless, and it
measures the trimmed offset again with sae on every cycle and on every fourth
cycle. A trim run takes about one CPU minute a sample.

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
with the other blocks as schematics. `signoff/sense_columns.toml` judges the
block alone. Its decision bench (`benches/sense_decide.sp`) drives each
amplifier with 10 mV of either sign through 5 kOhm and 70 fF on each input, at
a common mode of vdd - 50 mV, with each well on 33 kOhm to ground, and
decides three times. The results below are from `signoff run
signoff/sense_columns.toml`, which ended in SIGNOFF PASS.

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
without `--schematic`.

| Figure | Schematic | Extracted sense_columns |
|---|---|---|
| read access_ns | 1.715 ns | 1.857 ns |
| read well_skew_mv | 3.56 mV | 4.55 mV |
| trimrange shift_positive_mv | 35.6 mV | 36.5 mV |
| trimrange shift_negative_mv | -35.8 mV | -36.4 mV |
| trimrange step_max_mv | 5.38 mV | 5.50 mV |

The well skew rises with the extracted block. The read bench gives 5.90 mV at
ff and 5.07 mV at sf (`signoff sim` of the read at each corner), against
4.6 mV at ff on the schematic (Design notes, Writes kicked the amplifier
wells) and a limit of 7 mV. Most of the rise comes from the wiring of each
input over its own well, 0.52 fF in the extraction, which the read's falling
data line drives before sae. The tap strap is left open under the gate lead
to avoid a further 0.08 fF. The rest sits at the gate contact and on the lead
across the well margin, and does not shrink on a higher metal (Design notes,
Input wiring coupled the wells).

## Project layout

| Folder | Holds |
|---|---|
| spice/ | one block a file, the array generator beside its output, the top level sram64x4.spice |
| benches/ | ngspice decks, the stimulus generator beside its output, the sense slice |
| rtl/ | the sequencer, its Yosys script and its netlist writer |
| trim/ | the trim procedure and the sense-slice command benches |
| signoff/ | the specification's limits, the configurations and the pending list |
| layout/ | the sense_columns layout script and its plot script |
| crossings/ | the configuration of the crossings, which `make crossings` runs outside CI |
| tests/ | pytest tests of the Python measurement code, and the planted faults in tests/faults/ |
| doc/ | design review table, design notes, crossings and the layout plot |
