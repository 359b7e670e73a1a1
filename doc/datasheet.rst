sram64x4 datasheet
==================

sram64x4 is a synchronous SRAM hard macro of 64 words by 4 bits on SKY130,
made for the register file of an IoT sensor chip. It runs from one supply of
1.62 V to 1.98 V over -40 C to 85 C with a 50 MHz clock. The array holds
16 rows by 16 columns of 6T cells, and a 4:1 column mux feeds four StrongARM
sense amplifiers. The two input devices of each amplifier sit in separate
p-wells over deep n-well, and a static code per amplifier forward-biases one
of the two wells from a shared resistor string. You set those codes once, in
production, to cancel each amplifier's offset. The delivered macro carries
the sequencer built without the power-up trim search, so the codes always
come from the trim[15:0] pins.

Each table, plot and figure below names the run that made it and the netlist
that the run simulated. Unless it names another, the run is ``make test`` on
a clean clone of the repository at commit bf24bec, through ``.ci/run`` with
an empty HOME on six cores (``taskset -c 0-5``). In that run every transistor
bench of the macro but the bitcell bench simulated ``sense_columns`` as Magic
extracts it from its drawn layout (capacitance only) and every other block of
the project as its schematic. Every bench, the bitcell bench included, took
each kit standard cell as Magic extracts it from the kit's own layout
(capacitance only), because the kit's SPICE netlists of those cells carry no
junction areas and none of their wiring. The benches of the whole macro
simulated the sequencer as routed, with its clock buffer, hold buffers and
each net's routed capacitance, built without the power-up search as the
macro is delivered. The bitcell bench holds no drawn block of the project,
so its cell and periphery are schematic. Figures marked as the model's
come from the real-number model of the macro, whose parameters are taken
from ngspice runs of the blocks (Real-number model).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - Clock. A cycle starts at the rising edge.
   * - rst_n
     - input
     - Asynchronous reset of the sequencer, active low. It clears the cycle
       enable.
   * - ce
     - input
     - Cycle enable, active high.
   * - we
     - input
     - Write when high, read when low.
   * - addr[5:0]
     - input
     - Word address. addr[3:0] selects the row and addr[5:4] the column
       group.
   * - din[3:0]
     - input
     - Write data.
   * - q[3:0]
     - output
     - Read data, held until the next read.
   * - trim_en
     - input
     - Connects the trim string to vdd. The trim codes act only while it is
       high.
   * - trim[15:0]
     - input
     - Static trim. trim[4i+3] is the sign and trim[4i+2:4i] the code of
       amplifier i, which serves bit i.
   * - trim_auto
     - input
     - No effect. The delivered macro has no power-up search, and
       trim[15:0] always sets the codes.
   * - trim_done
     - output
     - Follows rst_n.
   * - trim_q[15:0]
     - output
     - Follows trim[15:0].
   * - test_en
     - input
     - Test mode. The tester pins replace the data lines at every amplifier.
   * - ta_p, ta_n
     - analog
     - Tester inputs onto the positive and negative input of every amplifier
       in test mode.
   * - vdd, vss
     - supply
     - 1.8 V nominal and ground. The deep n-wells tie to vdd.

Bit b of a word is stored in column 4b + addr[5:4] of row addr[3:0], so a
word of all zeros next to a word of all ones forms the physical
checkerboard.

Operation
---------

The sequencer captures addr, din and test_en in latches that are
transparent while clk is low and close at the rising edge, so the address is
decoded before the edge. Two clock gates take their enables straight from
the pins, hold them in their own latches through the high phase, and give a
read clock (ce high, we low) or a write clock (ce and we high) for the cycle
whose address they open. A cycle with ce low does nothing, and q keeps its
value. The sequencer is placed and routed with the OpenROAD flow. One clock
buffer drives its latches and clock gates, and it and the clock gates delay
both gated clocks after clk, which counts in the access.

Read cycle
~~~~~~~~~~

You hold ce high and we low, and present the address while clk is low. After
the rising edge the sense timer raises the wordline of the addressed row, and
the selected cells pull one bitline of each column down. The read mux passes
the selected column of each bit onto its data lines dl and dlb, which are the
amplifier inputs. The timer fires the sense enable sae after a chain of
stages that copy the bitcell's read stack, so its delay follows the cell
current over process and temperature. The wordline turns off when sae fires,
the output latch takes the decision, and q holds it until the next read.
Precharge of the bitlines and data lines starts only after the wordline is
off, so every read starts from dl and dlb at vdd.

.. figure:: read_ss.png
   :alt: Read waveform at ss

   The slowest read of the read bench at ss (1.62 V, -40 C), in the run of
   the Results table. The title gives the word, the bit and the netlist. The
   recorded read deck was run again in ngspice with the wordline, data lines
   and q of that bit saved, and the access taken from these waveforms agrees
   with the recorded one within 5 ps.

Write cycle
~~~~~~~~~~~

You hold ce and we high and present the address and din while clk is low,
at least their setup time (Input timing) before the rising edge. The write
clock gate holds its enable through the high phase, so the write belongs to
the cycle whose edge took the request, and the first cycle after reset can
be a write. While the write clock is high, the write driver of each bit
pulls one of its own write lines low, the NMOS write mux passes it to the
bitline of the selected column, and the addressed row's wordline opens for a
fixed pulse from the sense timer. The pulse lasts 1.52 ns at tt
(``write_pulse_ns`` in ``model/tt.params``, which ``make model-params``
takes from the model bench's block runs at tt). The sequencer's flow constrains the latched address
and data to hold for 4 ns after the rising edge, which covers the pulse, and
the address latches reopen only when clk falls, so they never meet an open
wordline. The read mux stays open only while the read clock is high, so a
write never reaches the amplifier inputs. A write leaves q unchanged, and a
read in the next cycle returns the new word.

Timing
~~~~~~

The clock runs at 50 MHz, 10 ns high and 10 ns low, in every whole-macro
bench. The access is taken from 50 % of clk to 50 % of q, with a kit
inverter and 20 fF on each q, and inputs from kit buffers with 200 ps edges.
Every read of the read bench follows a write of the opposite value to
another word, and every bit toggles. The specification's limit on the access
is 6 ns at every corner. At 1.62 V the read is slower at 85 C than at -40 C,
so the slow corner's access is taken at both temperatures, and the slower of
the two is the macro's worst case. The read bench gave these figures in the
bf24bec run.

.. list-table::
   :header-rows: 1
   :widths: 20 40 20

   * - Corner
     - Supply and temperature
     - Access (ns)
   * - tt
     - 1.8 V, 27 C
     - 2.204
   * - ss
     - 1.62 V, -40 C
     - 3.297
   * - ss
     - 1.62 V, 85 C
     - 3.455
   * - ff
     - 1.98 V, 85 C
     - 1.674
   * - sf
     - 1.98 V, 85 C
     - 1.944
   * - fs
     - 1.62 V, -40 C
     - 2.712

Of each access, the routed sequencer's clock buffer, read clock gate and
read buffer take 0.47 ns at tt and 0.80 ns at ss, from clk to rclk in the
model bench's path runs of the same run (Design notes, Clock tree missing
from the transistor benches).

Access over supply and temperature
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

.. figure:: access_model.png
   :alt: Model access time against supply at three temperatures

   Access of the real-number model at tt from 1.62 V to 1.98 V at -40 C,
   27 C and 85 C, with the transistor read of the whole macro marked at three
   points. The lines come from ``doc/tables/model_access.csv`` and the
   crosses from ``doc/tables/model_transistor_access.csv``, both written by
   ``make model-sweep`` on the sources of commit bf24bec. In that sweep the
   model's block runs and the transistor reads simulated ``sense_columns``
   and the kit cells extracted, the routed sequencer without the search with
   its wire loads, and the rest as schematic. The model lies within 1.5 % of
   the transistors at the three points, under them at each.

The model takes its delays, currents and offsets from ngspice runs of the
blocks at each point and then runs the read bench's pattern in Icarus, so
you can read the access at any supply and temperature without a transistor
run of the whole macro. The model bench also runs the transistor read at
each corner, and the row model_agreement holds the two within 10 %. In the
bf24bec run the model's access was 2.181 ns at tt and 3.271 ns at ss, and it
lay between 2.09 % under (fs) and 0.53 % over (ff) the transistor read at
the five corners. The model bench's rows, model_agreement and
model_access_time, are in the Results table, and the model's equations,
limits and parameters are in Real-number model.

Input timing
^^^^^^^^^^^^

The table gives the setup and hold time of each input against the rising
edge of clk, for the worst bit of each bus, from the flow's timing of the
routed sequencer with the kit's slow and fast Liberty. An input must be
stable from its setup time before the edge until its hold time after it. A
negative hold time means that the input may change before the edge. The
setup time of addr, din and test_en also covers the path through the open
latch, whose output must settle 1 ns before the edge. The times assume the
constraints of ``flow/constraint.sdc``: each input driven by a kit buf_2,
20 fF on each output of the sequencer, the clock buffer as routed, and 5 %
early and late derates on every cell and net.

.. include:: input_timing.rst

Supply current
--------------

These figures come from the bf24bec run. The well current comes from a
bench of the sense slice, and the rest from benches of the whole macro.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Current
     - Figure
     - Condition
   * - Supply, active
     - 114.95 uA
     - tt, alternating writes and reads at 50 MHz over the whole array
   * - Supply, active
     - 108.50 uA
     - tt, a write and a read of the same word in turn at 50 MHz, every
       clocked input from a kit host register
   * - Supply, standby
     - 8.45 uA
     - ff at 1.98 V and 85 C, clock stopped, trim_en high and every
       amplifier at code 7
   * - Well, each amplifier
     - 0.89 nA
     - ff at 1.98 V and 85 C, code 7, clocked, on a biased pwa (0.43 nA
       on a biased pwb)
   * - Tester pin ta_p
     - 0.50 uA
     - largest mean at the five corners (tt), data lines on the tester

Of the standby current, the trim string draws 2.48 uA, the array 0.96 uA and
the periphery 5.01 uA (standby bench at ff).

Offset trim
-----------

The offset of an amplifier is the tester differential ta_p - ta_n at which
its decision changes. Above the offset the amplifier reads 1 on q, below it
0. A setting is a pair (sign, code). Code 0 grounds both wells, whatever the
sign. Code 1 to 7 connects tap 1 to 7 of the string to one well, and the sign
picks which. Sign 0 raises the offset and sign 1 lowers it, so the fifteen
distinct settings step the offset about zero in this order: (1, 7), (1, 6)
and so on to (1, 1), then (0, 0), then (0, 1) to (0, 7). In the bf24bec run
the largest step was 5.50 mV at tt and 6.0 mV at ff, against the
specification's 8 mV, and the range reached at least 33.1 mV each way at
every corner (ss the narrowest, at +33.13 mV and -33.13 mV).

.. figure:: trim_range.png
   :alt: Offset against trim setting at five corners

   Offset of the sense slice at each setting (trimrange bench, no mismatch,
   sense_columns extracted and the rest schematic), from the run of the
   Results table. The dotted line is the real-number model's offset at tt,
   found by bisection of the tester differential in test mode, from
   ``doc/tables/model_trim_transfer.csv``, written by ``make model-sweep``.

.. include:: trim_settings.rst

Running the trim
~~~~~~~~~~~~~~~~

You trim the four amplifiers together, in test mode, on the tester:

1. Stop the clock low after a read, raise test_en, and drive ta_p and ta_n
   from the tester about a common mode of vdd - 50 mV (1.75 V at 1.8 V),
   which is the common mode of a read. The benches model the tester as a
   50 Ohm source with 1 pF of pin and pad. The common mode matters, because
   the body effect of the input devices and the latch's share of the offset
   both change with it.
2. Raise trim_en, set every amplifier to (1, 7), and run read cycles (ce
   high, we low, test_en high) for at least 3 us, or 150 cycles at 50 MHz,
   before the first decision. Run the same warm-up after every change of
   setting, because the shared taps settle more slowly than the wells.
3. With ta_p equal to ta_n, step each amplifier upward through the settings
   until its q reads 0. An amplifier that reads 0 at (1, 7) keeps (1, 7).
   One that never reads 0 is outside the trim range.
4. At the setting where q flipped and at the one below it, find the offset
   by moving ta_p - ta_n about the common mode and watching q. Keep the
   setting whose offset has the smaller magnitude.
5. Take an odd number of decisions at every point and keep the majority,
   because a latch near balance decides by its own noise.
6. Measure the offset again with every amplifier at its kept setting,
   because a neighbour's setting moves a tapped well by 0.5 to 0.7 mV
   through the shared taps.

In normal operation you hold trim[15:0] at the kept settings and trim_en
high. The trim bench runs this procedure on the sense slice with one
decision a point, because the simulator's transient is noiseless, and finds
each offset to 0.25 mV.

Codes chosen for the fixed seeds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim bench runs the procedure on 30 mismatch samples of the sense slice
at tt (1.8 V, 27 C), with the fixed seeds of CI. The table gives the
settings that it kept, with the offsets before trim and after, measured
again with all four amplifiers at their kept settings. Before trim the
offsets spread from -22.19 mV to +20.31 mV, and after trim from -2.57 mV to
+2.64 mV, within the specification's 6 mV on every sample. With sae on every
cycle the trimmed offsets lay between 0.50 mV below and 0.57 mV above those
with sae on every fourth cycle.

.. figure:: trim_offsets.png
   :alt: Offsets before and after trim

   Offsets of the four amplifiers of each sample before and after trim (trim
   bench at tt, sense_columns extracted and the rest schematic), from the
   run of the Results table.

.. include:: trim_codes.rst

Power-up trim search
~~~~~~~~~~~~~~~~~~~~

The delivered macro does not run this search, because its sequencer is
built without it. This section describes the sequencer built with the
search, which is checked in its RTL and on transistors. The search trims the
macro without a tester, at the supply and temperature where it works. You hold trim_auto and trim_en high and release
rst_n. At the first rising edge after rst_n rises the sequencer takes the
mode, and if both pins were high it searches the four amplifiers' settings
while you keep clocking. trim_done rises when the chosen settings are
applied and settled, and from then on the macro reads and writes as in
static mode, with the chosen codes on trim_q[15:0]. You can repeat the
search at any time by pulsing rst_n, for example after the temperature has
moved.

.. list-table:: Modes, taken at the first rising edge after rst_n rises
   :header-rows: 1
   :widths: 22 22 56

   * - trim_auto, trim_en
     - Mode
     - Codes in use and trim_done
   * - 0, any
     - static
     - trim[15:0]. trim_done follows rst_n, so the first cycle after reset
       can be a read or a write.
   * - 1, 0
     - static
     - trim[15:0], with the string off
   * - 1, 1
     - search
     - The search's probes, then its chosen codes. trim_done is low from the
       rise of rst_n until the chosen codes have settled.

A change of trim_auto after that edge takes effect at the next reset. While
a search runs the macro ignores ce and test_en, so no read or write reaches
the array, and q carries the amplifiers' decisions. If trim_en falls during
a search, no further calibration read starts, and at the next rising edge
the search ends with every code at 0 and raises trim_done, because the
string is off.

Each calibration cycle is a read cycle with the wordlines off, in which the
test switch holds both inputs of every amplifier at a level 50 mV below vdd
from an on-chip divider, the common mode at which the tester trims. Between
any two neighbouring settings there is a half-way voltage on the string,
half a segment below the upper tap. An amplifier that reads 0 there has its
offset crossing zero below that point, so the lower setting is the nearer.
Each amplifier runs its own successive approximation over the 14 half-way
voltages in four probes, and takes the majority of three decisions at each.
One that reads 1 at every half-way voltage keeps (0, 7) and one that reads 0
at every one keeps (1, 7).

.. list-table:: Schedule at 50 MHz, from the first rising edge after rst_n rises
   :header-rows: 1
   :widths: 46 14 40

   * - Phase
     - Cycles
     - Why
   * - warm-up at the first probe
     - 256
     - the taps and their reservoirs settle after trim_en
   * - four probes, each a settle and three decisions
     - 4 x 153
     - every change moves the wells through the string
   * - chosen settings applied
     - 150
     - trim_done means settled
   * - total
     - 1,018
     - 20.4 us

The settle counts leave margin over the settling bench's longest case, 95
cycles at ss (Design notes, Settling of the wells in the search).

In the real-number model the search leaves the same residual as the tester
procedure, at most half a step, because the model has no noise, no settling
error, no coupling between neighbours and no common-mode difference. On
2000 offsets drawn uniformly over the trim range at each corner, the largest
residual was 2.69 mV at tt, 2.45 mV at ss and 2.93 mV at ff, against the
project's 4 mV for the search, and the search kept another setting than the
tester procedure for 29 of the 20,000 offsets, each time by less than
0.013 mV (``make model-search``, tables in ``doc/tables/``).

On transistors, in ``make trimsearch`` at commit 1d7a3d7, before the kit
cells were extracted, two mismatch samples of the sense path at tt, with the
sequencer as routed with its search and ``sense_columns`` extracted, raised
trim_done 1,018.8 cycles after rst_n. The offsets at the codes that the
search chose, measured afterwards through the tester pins at vdd - 50 mV,
lay between -3.19 mV and +2.56 mV on the eight amplifiers. One amplifier,
whose offset crossed zero about 0.7 mV from a half-way voltage, kept the
farther of the two settings (Design notes, Search on transistors). These
runs are outside CI.

.. figure:: search_residual.png
   :alt: Residual of the power-up search and of the tester procedure

   Residual offset after the power-up search and after the tester procedure,
   real-number model at each corner, offsets drawn uniformly over the trim
   range (``make model-search``).

Results
-------

The table gives every row of the specification and of the project. The
column Set by says whose row it is, and Netlist what the bench simulated,
as read from the bench's run folders.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Netlist
     - Meaning
   * - extracted sense_columns
     - sense_columns as Magic extracts it from its layout (capacitance only)
   * - extracted kit cells
     - every kit standard cell as Magic extracts it from the kit's own layout
       (capacitance only), with its junction areas and its own wiring
   * - routed sequencer
     - the sequencer's routed netlist from the flow, built without the
       power-up search, with its clock buffer, hold buffers and each net's
       routed capacitance to ground
   * - the rest schematic, schematic
     - every other block of the bench as its schematic
   * - model from block runs at the same corner, and transistor read
     - the real-number model with parameters from ngspice runs of the blocks
       at that corner, against the read bench's read of the whole macro,
       both on the netlist that follows
   * - timed with the kit's Liberty
     - OpenSTA on the routed sequencer and its extracted parasitics, once
       with each Liberty named
   * - sequencer RTL with the kit's Verilog cell models, in Icarus
     - ``rtl/sequencer.sv`` with the kit's functional cell models and no
       delay, alone or around the real-number model with the parameters
       named

signoff's own table calls every row of the macro "on the schematic",
because the macro as a whole is not drawn. The corners are tt (1.8 V,
27 C), ss (1.62 V, -40 C, high resistance and capacitance), ff (1.98 V,
85 C, low resistance and capacitance), sf (1.98 V, 85 C) and fs (1.62 V,
-40 C). The flow, the reset test and the testbench carry their own corners
or none, and signoff files them under tt.

.. include:: datasheet_rows.rst

You can regenerate the tables and plots from another signoff run with ``make
plots PLOT_RUN=<run folder> RUN_LABEL="<what made the run>"``, where the run
folder is ``build/signoff/sram64x4`` of that run. The script stops when the
run lacks a bench of the configuration or a log that it reads. A row that
the run did not measure is marked "not measured in this run", with the
reason from that run's pending list. The access plot and the model's line on
the trim plot come from ``doc/tables/``, which ``make model-sweep`` writes.

Layout
------

.. figure:: sense_columns.png
   :alt: sense_columns layout

   The four sense amplifiers as drawn, 104 um by 24.6 um. Each amplifier has
   its own deep n-well, ringed by n-well on vdd and split by an n-well stripe
   into the p-wells pwa and pwb, each holding one input device.

sense_columns is the only drawn block of the macro. The sequencer is placed
and routed on its own by the flow, and the transistor benches take its wire
loads from that layout. The rest of the macro is not laid out yet.
