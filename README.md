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
read_slang, Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`, and `signoff`,
the project's sign-off command. `signoff` judges every bench against the
specification's limits, and only a run whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list in `signoff/pending`.

```
python3 -m pip install -r requirements.txt && make all
make test
```

The first command installs the Python test runner, synthesizes the sequencer
and regenerates the array and stimulus files under `build/`. The second runs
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
| ta_p, ta_n | analog | tester inputs onto every amplifier |
| vdd, vss | supply | 1.8 V and ground |

Inputs are captured in latches that are transparent while clk is low, so they
must be stable before the rising edge, and they may change at any time while
clk is high. Bit b of a word is stored in column 4b + addr[5:4] of row
addr[3:0], so a word of all zeros next to a word of all ones forms the
physical checkerboard.

## Results

RESULTS_TABLE

## Project layout

| Folder | Holds |
|---|---|
| spice/ | one block a file, the array generator beside its output, the top level sram64x4.spice |
| benches/ | ngspice decks, the stimulus generator beside its output, the sense slice |
| rtl/ | the sequencer, its Yosys script and its netlist writer |
| trim/ | the trim procedure and the sense-slice command benches |
| signoff/ | the specification's limits, the configuration and the pending list |
| tests/ | pytest tests of the Python measurement code |
| doc/ | design review table and design notes |
