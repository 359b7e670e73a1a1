Real-number model
=================

``model/sram64x4.sv`` is an event-driven SystemVerilog model of the macro for
Icarus Verilog (``iverilog -g2012``). It holds the real sequencer
(``rtl/sequencer.sv``, instance ``u_sequencer``) and a behavioural analog part
(instance ``u_analog``) whose delays, currents, capacitances and offsets come
from ngspice runs of the blocks at one corner. You use it to run logic
benches around the macro, and to see how the access time moves with the
block figures.

Running it
----------

Compile the model with the sequencer and the kit's cell models, with their
functional views and no unit delay::

    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -o model.vvp your_bench.sv \
        model/sram64x4.sv rtl/sequencer.sv \
        $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v \
        $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v
    vvp model.vvp +params=model/tt.params

The model reads its parameters at time 0 from the file given by
``+params=FILE``, one ``name = value`` a line, with ``#`` comment lines. A
missing file, or a parameter that is missing, given twice or not a plain
number, stops the run with ``$fatal``. ``model/tt.params`` holds the typical
corner and is rewritten by ``make model-params``. The model bench writes the
parameters of any other corner into its run folder (``model.params``).

The top module has the macro's pins, named as in ``spice/sram64x4.spice``
without vdd and vss. ``ta_p`` and ``ta_n`` are ``real`` inputs in volts, and
``q`` is unknown until the first read. A read of a word that was never
written, or with unknown trim bits, gives an unknown q.

``model/stimulus_bench.sv`` plays a file of pin events (``+events=FILE``,
lines of ``time_ns pin value``, the last one ``time_ns end 0``) and prints
every rising clock edge and every change of q. The model bench uses it with
the read bench's pattern.

Equations
---------

The kit's cell models carry no delay, so the gated clocks enter the analog
part ``clk_rclk_ns`` after the sequencer gives them. A read then runs as
follows, with every time measured from the gated clock.

* wl_en rises after ``rclk_wl_en_ns`` and the wordline after a further
  ``wl_en_wordline_ns``.
* The cell discharges one data line at I/C, so the split at sae is
  ``cell_current_ua / line_capacitance_ff`` (V/ns) times the time the
  wordline was open, and never more than vdd less ``line_floor_mv``, the
  lowest level that the PMOS read mux passes. A stored 1 pulls dlb, so
  the split inp - inn is positive.
* sae fires after ``rclk_sae_ns`` if rclk is still high, and falls with rclk.
* Each amplifier compares the split less its offset. It decides after
  t0 + tau ln(1 + V1 / \|split - offset\|) (``resolve_t0_ns``,
  ``resolve_tau_ns``, ``resolve_v1_mv``), timed to the point where its
  falling output reaches a quarter of vdd. An amplifier that sae resets
  before it decides leaves q as it was.
* q follows after ``latch_rise_ns`` or ``latch_fall_ns``.

The offset of amplifier i is ``offset_own_mv`` moved by the tap of its code,
V = ``tapN_mv`` (code 0 and trim_en low give 0 V). Sign 0 adds
slope0 V + c V\ :sup:`2` and sign 1 subtracts slope1 V + c V\ :sup:`2`
(``body_slope_positive``, ``body_slope_negative``, ``body_curvature_per_v``).
trim[4i+3] is the sign and trim[4i+2:4i] the code.

With half high, as the power-up search drives it, the well sees the half-way
voltage ``halfN_mv`` of code N in place of ``tapN_mv``. The testbenches can
give each amplifier its own offset in place of ``offset_own_mv`` with the
plusargs ``+offset0_mv`` to ``+offset3_mv``. The search itself is the
sequencer's RTL, which runs inside the model unchanged. In a calibration
cycle (cal high) every amplifier decides on zero differential at its offset
with the present well voltage.

In test mode (tm) the wordlines stay off and every amplifier compares
ta_p - ta_n. A write opens the wordline ``wclk_wl_en_ns`` plus
``wl_en_wordline_ns`` after the gated write clock and stores din_l
``write_pulse_ns`` later, unless tm holds wl_en low.

Where the parameters come from
------------------------------

``model/model.py`` is a command bench of ``signoff/sram64x4.toml`` (bench
``model``). At each corner it simulates the blocks below through signoff's
header and netlist, with ``sense_columns`` as extracted from its layout, and
turns the waveforms into parameters with ``model/model_params.py``.

.. list-table::
   :header-rows: 1

   * - Run
     - Blocks and loads
     - Parameters
   * - path
     - The sequencer as kit cells with its inputs through kit buffers, the
       sense timer, the decoder with row 15 loaded by its 16 cells and wire,
       the column mux and precharge as clock loads, the four amplifiers with
       each input split behind 5 kOhm and 8 fF, the trim string and well
       switches at code 0, and the output latches with the read bench's
       q loads. One write at 10 ns, then three reads with splits from
       40 mV to 1 V, each of the six sizes once with each sign, every q
       toggling.
     - clk to rclk, the timer delays and write pulse, the decoder delay, the
       resolution law (least squares over 12 decisions) and the latch delays
       (medians)
   * - line
     - The selected column of each bit (16 cells and wire), its precharge,
       the column mux reading group 3, the test switch and the amplifier
       inputs, with 20 uA drawn from each selected bitline. One bitcell read
       with both bitlines at vdd. The trim string under four well switches at
       full code.
     - line capacitance (from the fall of each data line from 50 mV to 350 mV
       below vdd), line floor, cell current, tap voltages and the half-way
       voltages between them
   * - offset
     - The sense slice of the trim benches, one setting an amplifier:
       sign 1 code 7, code 0, sign 0 code 4 and sign 0 code 7, with the
       rounds of the offset search in one transient
     - own offset, the slopes of each sign and the curvature

The model then runs the read bench's pattern in Icarus, and the bench runs the
two timed reads of that pattern on the whole macro with the read bench's
circuit, sources, array contents and solver settings (KLU and gear). Each
timed read of the far word follows a write of the opposite value to word 16,
as in the read bench. The read bench's first three cycles, which write the
far word and word 0 and read word 0 to set q, are left out. Initial
conditions on the array and the output latches start the far word with
bits 1 and 3 set and q with q0 and q2 high, as those cycles leave them, and
the bench checks q just before the first timed read. The run stops when clk
falls in the second timed read.

Both access times are the worst bit over the two timed reads, from 50 % of
clk to 50 % of q. The bench prints ``access_ns`` (the model's),
``transistor_access_ns`` and ``access_error_pct``, and reports the CPU time of
each part as it goes. These are the parts at tt in the CI run at commit
bf24bec, where the bench took 3.5 minutes of CPU at tt in all. Over the five
corners the offset run took 45 to 59 s and the transistor read 56 to
175 s.

.. list-table::
   :header-rows: 1

   * - Part
     - CPU at tt (s)
   * - line run
     - 12
   * - offset run
     - 59
   * - path run
     - 79
   * - model compile and run
     - 0.1
   * - transistor read
     - 60

Agreement
---------

These figures come from the model bench at each corner in the CI run at
commit bf24bec, with ``sense_columns`` and the kit cells extracted from
their layouts, the sequencer as routed without the power-up search and the
rest as schematic. The model's split is its line equation at sae, from the
run's parameters. The row model_agreement allows 10 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (ns)
     - Transistors (ns)
     - Error (%)
     - Split at sae, model (mV)
     - Split at sae, transistors (mV)
   * - tt
     - 2.181
     - 2.210
     - -1.33
     - 1135
     - 831 to 841
   * - ss
     - 3.271
     - 3.309
     - -1.14
     - 773
     - 563 to 564
   * - ff
     - 1.689
     - 1.680
     - +0.53
     - 1478
     - 1014 to 1030
   * - sf
     - 1.945
     - 1.952
     - -0.32
     - 1309
     - 969 to 981
   * - fs
     - 2.670
     - 2.727
     - -2.09
     - 940
     - 698 to 699

Tables
------

``make model-sweep`` runs the model bench's block runs at every point of a
grid at typical process (1.62 V to 1.98 V in five steps, at -40 C, 27 C and
85 C), the whole model bench with its transistor read at 1.62 V and -40 C,
1.62 V and 85 C and 1.98 V and 85 C (``model/sweep.toml``), and a search of
the model's test-mode offset at every trim setting at tt. It writes three
tables under ``doc/tables/``, each headed by the command that made it:
``model_access.csv``, ``model_transistor_access.csv`` and
``model_trim_transfer.csv``. The sweep takes about 60 CPU minutes. Run it with
``JOBS=3`` or so beside other work.

Limits of the model
-------------------

The model's data-line split at sae is 34 % to 45 % above the transistors',
because the cell current is taken with its bitline at vdd and the wordline as
fully open from its 50 % point. At these splits the amplifier is close to its
fastest, so the access time moves by less than 1 %.

The model decides every split by its sign less the amplifier's offset, with
no noise and no memory of the last decision. The output latch once gave the
amplifiers a hysteresis of 15 mV to 20 mV toward the held q, and now takes
their outputs through equal inverters, after which the same transistor run
decided splits of 2 mV by their sign (Design notes, Decisions near balance
followed the held q). The model's offsets follow the sense slice of the trim
benches, which loads the amplifiers with the output latch.
