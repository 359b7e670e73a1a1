Design notes
============

Each note gives a failure met while the macro was brought up, its cause and
its fix. Every circuit figure comes from the schematic, at the corner named,
except where a note says that it comes from the layout of ``sense_columns``
as Magic extracts it (the notes from "Wire load left in the drawn schematic"
on, those on the real-number model, and the routed sequencer's). The timer and write-pulse figures come from a
development deck of the read and write path (array, precharge, decoder, column
mux and timer, with 17 fF standing in for each amplifier input), which is not
committed. The offset and trim figures come from the trim and trimrange
benches, and the supply figures from the power bench. The sequencer's figures
come from the OpenROAD flow and OpenSTA on the kit's slow and fast Liberty.

Sequencer latches lost their reset
----------------------------------

Input latches written as inferred latches were mapped by Yosys to
``lpflow_inputisolatch_1`` cells, with the asynchronous reset folded into the
enable and data logic. The latches are now placed as kit ``dlrtn_1`` cells in
the RTL, so the reset reaches each latch directly.

Wordline enable came out inverted
---------------------------------

The wordline-enable gate of the sense timer produced wl_en where its output
had been taken as the complement, so every wordline was on while the clocks
were low. wl_en is now taken straight from that gate, and an inverter makes
the complement for the precharge logic.

Write pulse timer drew too much charge
--------------------------------------

Three 4/4 gate loads gave the write pulse its length but cost about 0.73 pC
a write, about 18 uA at one write every other cycle. The stages now use
0.42/1.5 access devices and 1/1 loads, which give a 1.5 ns pulse at tt and
still flip a cell about ten times faster than that.

Later sense enable raised supply current
----------------------------------------

Moving sae from 0.94 ns to 1.26 ns after rclk grew the bitline swing to
870 mV at tt, and the half-selected columns discharged for longer. The timer
was returned to three read-stack stages (0.94 ns at tt, 1.38 ns at ss), which
still leave about 440 mV of differential at ss.

Error counts read as redirections
---------------------------------

The first march and disturb decks compared q with ``>`` inside ``.control``.
ngspice takes ``>`` on a command line as output redirection, so every
comparison was dropped and the run failed. The decks now use ``gt``.

Body-effect slope lower than planned
------------------------------------

The trim was planned for a threshold shift of 0.25 to 0.30 mV per mV of
forward bias. The input pair measured 0.15 mV per mV at the read common mode,
so taps 20 mV apart gave only about 23 mV of range each way. The taps are now
34.1 mV apart (t7 at 0.239 V, still below 0.35 V), and the string was cut to
430 kOhm to keep the impedance at t7 under 50 kOhm.

Untrimmed offset above its budget
---------------------------------

The untrimmed offset sigma is 7.82 mV over 30 samples at tt, against a budget
of 5 mV and a ceiling of 7 mV. Shifting one device's threshold by 10 mV moves
the offset by 10.5 mV for a latch NMOS, 0.94 mV per mV for an input device and
about one eighteenth of the shift for a latch PMOS, so the first phase gives
the latch NMOS almost no gain at this common mode. Weaker tails (0.5/1,
0.42/1) and longer latch NMOS (2/1, 4/1) made it worse. The trimmed offset
still meets its limit, with a worst case of 5.44 mV. This is not fixed.

Shared tester pins coupled the amplifiers
-----------------------------------------

With a 1 kOhm tester source, the kickback of one amplifier through the test
switch moved its neighbours' measured offsets by up to 1.9 mV. The trim
benches model the tester as 50 Ohm with an estimated 1 pF of pin, which
brings the shift below 0.1 mV.

Shared taps couple the amplifiers' settings
-------------------------------------------

A neighbour's setting moves a tapped well by 0.5 to 0.7 mV through the shared
taps, which shows as tt steps between 4.3 and 5.7 mV. Decoupling on the taps
would remove it. This is not fixed.

Long control commands were cut short
------------------------------------

ngspice cuts a command near 1024 characters, so a long ``alter`` of the
test-input waveform was truncated, sae stayed high and the offsets looked
larger than 64 mV. sae is now a pulse source, a run carries at most 24 input
levels, and a longer command is refused.

Slow regeneration near balance at 1.62 V and -40 C
--------------------------------------------------

Within about 0.1 mV of the offset, both outputs sat near 0.6 V for several
nanoseconds at ss and fs. The offset search takes a latch that is undecided
by less than 50 mV as balanced at that probe, and centres decisions that
conflict within two resolution steps.

Simulator tolerance moved the decisions
---------------------------------------

At reltol 1e-4 the decisions moved by up to 0.6 mV. The trim benches run at
reltol 1e-5 with a 1 ns step, which agrees with a 20 ps step.

Regular parts typed out by a script
-----------------------------------

The regular parts of ``row_decoder``, ``column_mux`` and ``sense_timer`` were
first typed out by a short script that was not kept. Their sizes and
structure were chosen by hand, and the files are edited by hand from now on.

Trim residual reached a whole step
----------------------------------

The scan kept the first setting that flipped the output, so every residual
lay between zero and one step, and the worst of 30 samples was 5.44 mV. The
procedure now measures the offset at the flipping setting and at the one below
it and keeps the smaller. On the same 30 samples (``signoff sim`` of the trim
bench at tt, before the well changes below) the trimmed offsets spread from
-2.38 to +2.82 mV. Shared taps still couple the amplifiers, so the kept
setting is measured again with every amplifier at its final setting.

Writes kicked the amplifier wells
---------------------------------

The write drivers pulled dl or dlb to ground, and these are the amplifier
inputs, so every write moved pwa and pwb apart through the input devices. The
read mux also stayed on through writes, so a bitline being written pulled its
data line down as well. With the trim at full code, pwa - pwb changed by 14.9 mV
at tt and 20.8 mV at ff at the rising sae (read bench, gear), against 7 mV.
Writes now drive write lines of their own through the NMOS write mux, and the
read mux opens only while rclk is high. That brought the figure to 12.7 mV at
tt and 18.1 mV at ff (``signoff sim``, read at tt and ff), because most of it
came from the read itself. The selected data line falls before sae and pulls
its input device's well with it, which reinforces the decision but still
moves the well. Each well now holds 600 fF of cap_mim_m3_1 instead of 200 fF,
which gave 3.6 mV at tt and 4.6 mV at ff. The separate write lines also
lowered the supply current at tt from 97.7 uA to 89.1 uA.

Shared taps slowed the wells
----------------------------

Four wells on one tap recover through the tap's own impedance four times over,
so with the 100 kOhm feeds and 200 fF wells the common time constant was near
57 ns with the first string and 110 ns with a string of twice the resistance.
Five time constants at the 110 ns figure meant 35 warm-up evaluations a run and
about 330 s of CPU a trim sample. Each tap now carries 1 pF of cap_mim_m3_1
and each well is fed through 33 kOhm, so a tapped well and a grounded well
both recover with about 25 ns (read from a sense slice run at tt with one
evaluation at code 7), and the trim warms up for 160 ns. The doubled string
then costs nothing in settling, and it brings the standby current at ff to
8.42 uA (``signoff sim``, standby at ff), with the string at 2.48 uA, the
array at 0.96 uA and the periphery at 4.98 uA.

Clock nets rang with the trapezoidal rule
-----------------------------------------

At a 0.1 ns output step the trapezoidal rule rang on rclk and wclk (wclk to
1.934 V). The read bench at tt gave 1.784 ns of access with the trapezoidal
rule and 1.726 ns with gear, against 1.709 ns and 1.716 ns with a 0.02 ns
step, so gear at the normal step is within 1 % and costs no more. Every
whole-macro bench now integrates with gear except the march, whose figure is
an error count. The march took 26.0 CPU minutes at tt with gear beside other
runs, against 20.1 minutes alone with the trapezoidal rule. The sense slice benches stay on the
trapezoidal rule at reltol 1e-5, as checked against a 20 ps step.

Bitcell bench started metastable
--------------------------------

With only a nodeset on q and qb, the operating point of the cell's cycle deck
went through gmin stepping and settled at 0.81 V and 0.80 V in 3 of 30 fs
samples, and the bench stopped those runs. The deck now sets q and qb with
``.ic``.

DC sweeps have no hysteresis here
---------------------------------

ngspice runs in HSPICE mode under signoff's start-up file, and then every DC
point is a fresh operating point from the nodesets, at about 56 Newton
iterations a point with the periphery attached. The cell's margins are
therefore swept on the cell alone, with a nodeset that sets the stored value,
and the read and write cycles run in a second deck. The bench checks that
both decks drew the same cell by comparing the devices' threshold shifts.

Held value sagged before a write flip
-------------------------------------

The write sweep first required every point to be settled, which failed sf
sample 11. One step before the flip, at blb 0.880 V, the cell held a valid
q 0.62 V and qb 1.00 V. Only the first point and the points after the flip
must now be settled, and the held side needs only the right sign.

Shared taps drifted after the clock started
-------------------------------------------

The 160 ns warm-up covers five time constants of a tapped well, but not the
slower mode of the taps themselves. Every sae pulse pumps charge from the
wells into the taps, and a tap's 1 pF reservoir settles against the string
with a time constant near 600 ns, so the tap walks by a few millivolts after
the clock starts. A development copy of the trim bench (not committed) ran
``find_offsets`` on the nominal sense slice at tt, schematic, with the
settings held fixed, once after 160 ns of warm-up and once after 3000 ns.

.. list-table::
   :header-rows: 1

   * - Settings (sign, code)
     - sae
     - Offsets after 160 ns (mV)
     - Offsets after 3000 ns (mV)
   * - (1, 7) on all four
     - every cycle
     - -35.56 on each
     - -35.94 on each
   * - (1, 7) on all four
     - every fourth cycle
     - -35.56 on each
     - -35.69 on each
   * - (0, 7) on all four
     - every cycle
     - +35.56 on each
     - +35.94 on each
   * - (1, 7), (0, 7), (1, 3), (0, 0)
     - every cycle
     - -35.81, +35.94, -15.06, +0.06
     - -36.06, +36.06, -15.19, +0.06
   * - (1, 7), (0, 7), (1, 3), (0, 0)
     - every fourth cycle
     - -35.69, +35.81, -15.06, +0.06
     - -35.81, +35.81, -15.06, +0.06

The settled offset is at most 0.375 mV larger, with all four amplifiers on the
top tap, and the settled rate dependence at full code is 0.25 mV where the
bench reads zero. Most trimmed amplifiers sit at a low or middle code
(untrimmed sigma 7.8 mV against a 5.7 mV step), and at code 3 the drift was
one 0.125 mV resolution step. Warming up for 3 us in every run would
multiply the trim bench's CPU by about ten, so the bench keeps 160 ns and the
error is carried as a margin on offset_trimmed (6 mV) and offset_rate (1 mV).
On a tester, sae must run for at least 3 us (150 cycles at 50 MHz) after the
trim is enabled and after every change of setting, before the first decision
is taken.

Write sweep landed on the balance point
---------------------------------------

At the sf crossing with 1.62 V and -40 C, the cell bench stopped on 7 of
30 samples (``make crossings``, schematic). Past the write flip, some points
of the sweep that starts from the stored value's nodeset converged on the
unstable balance point instead of the written value, for example q 0.764 V
and qb 0.723 V at a bitline of 0.808 V on sample 4, while the neighbouring
points held the written value. The cell was not at fault. The DC deck now
also sweeps each side from the written value's nodeset, and the bench
requires the written value to be settled there from the flip down, and the
stored value to be gone in the first sweep. All 30 samples then passed, with
write margins from 586 to 732 mV (``signoff sim`` of the cell bench at that
crossing). The crossing is kept as the row cell_write_margin_sf_cold.

Flow replaced the gated clock buffers
-------------------------------------

The stock flow removes every buffer before global placement and then buffers
the ports. In the first flow run this dropped the clkbuf_4 cells that drive
rclk and wclk and put a clkdlybuf4s15_1 delay cell on each output port, which
took 0.54 ns at the slow corner. The flow now marks the two clock buffers
dont_touch before floorplanning and buffers only the inputs, with buf_2.

Clock tree missing from the transistor benches
----------------------------------------------

The transistor benches first simulated the sequencer as Yosys maps it, with
one clock gate and one clkbuf_4 between clk and rclk. The routed sequencer
has a clock tree of two clkbuf_8 stages ahead of each clock gate and hold
buffers on every input, and raises rclk 1.14 ns after clk with the slow
Liberty, against the 0.5 ns that the access budget gives the gate and
buffer. ``make sequencer`` now runs the flow and writes the routed netlist,
with each net's routed capacitance as one capacitor, and every transistor
bench simulates that. The read gave these figures with extracted
``sense_columns`` and the rest schematic. The mapped netlist's come from
``make test`` on a clean clone at commit ce3fa0b, and the routed netlist's
from ``signoff sim`` of the read at tt and ss.

.. list-table::
   :header-rows: 1

   * - Corner
     - access, mapped netlist (ns)
     - access, routed netlist (ns)
   * - tt
     - 1.857
     - 2.036
   * - ss
     - 2.751
     - 2.992
   * - ss at 85 C
     - 2.927
     - 3.185

Routed sequencer raised the supply current
------------------------------------------

The power bench at tt gave 90.13 uA with the mapped sequencer (``make test``
on a clean clone at commit ce3fa0b) and 118.01 uA with the routed one
(``make test`` on a clean clone at commit c2e4e31), 2 uA under the
specification's 120 uA. A copy of c2e4e31 with the output latch as it was
before its buffers gave 117.01 uA (``signoff sim`` of the power bench at tt),
so the buffers draw about 1 uA and the routed sequencer about 27 uA. Its clock
tree of seven clkbuf_8 stages switches on every edge of the 50 MHz clock, and
fifteen dlygate4sd3 hold buffers switch with the inputs. The row is met, but
its margin is small. A copy of the project whose flow builds the tree from
clkbuf_2 alone with clusters of up to 20 sinks (CTS_BUF_LIST and
CTS_CLUSTER_SIZE) gave eight clkbuf_2 in place of the clkbuf_8 stages, the same
fifteen hold buffers, setup and hold slack of 0.884 and 0.484 ns at the slow
Liberty and 1.617 and 0.177 ns at the fast one, no route violation, and
108.06 uA from the power bench at tt (``signoff sim``). The flow now builds
that tree (``flow/config.mk``), and ``make test`` on a clean clone at commit
52458b2 gave the same 108.06 uA and slacks, with every row met.

Hold repair stopped at the latch opening
----------------------------------------

The first constraints launched the inputs 10 ns after the rising edge, so the
address reached its input latch 0.14 ns before the latch opened at the fast
Liberty. OpenSTA times a latch input against the opening edge until it borrows
time, and the flow left a hold miss of 0.25 ns at the latch inputs at the slow
Liberty (RSZ-0064, unable to repair all hold checks within margin). The inputs
are now launched at most 8 ns after the edge, and the flow's hold buffers meet
both corners.

Worst slack read as zero
------------------------

The first flow script took the worst slack from OpenSTA's internal command,
which returns seconds, so every slack printed as 0.000 ns. The script now
reads the output of report_worst_slack, in the Liberty's unit, and fails on
a slack line that it can't read.

Test-mode reads came back unknown
--------------------------------

The first runs of the sequencer's testbench gave q = x on every test-mode read.
Icarus 13 evaluates ``!$isunknown({trim_en, trim[4 * i +: 4]})`` to 0 even
when every bit is known, so the model's trim check marked each test-mode
decision as unknown. The model now checks the parts of the trim one at a time.

Wire load left in the drawn schematic
-------------------------------------

The first LVS of ``sense_columns`` stopped at its schematic, which still held
the 8 fF estimate of the sae wire. An ideal capacitor has nothing to match in
a layout. The estimate was removed, and the extracted netlist now carries the
drawn load, 27.9 fF on sae (Magic, capacitance only).

Tap strap too narrow at its corners
-----------------------------------

The met1 loop that straps the p-taps of each input well was first 0.6 um wide.
At the loop's corners the tap contacts then had 0.035 um of met1 on two
adjacent sides, and both decks flagged them (m1.5 in KLayout, met1.5 in
Magic). The loop is now 0.7 um wide, which leaves 0.085 um on every side.

Drain routing offset the extracted amplifiers
---------------------------------------------

Both input wells are placed the same way round, so the drain fb lies on the
inner side of its well and fa on the outer side. The first routing jogged fb
across the latch gate and let the tail rail cross fb but not fa, which gave fb
0.125 fF more than fa. The extracted amplifiers at tt then needed between 1 and
2 mV of differential input to decide correctly, where the schematic needs
none (decide bench of ``sense_columns``, ``signoff sim`` with the input
scaled by ``--at half=...``). The drains now jog by equal lengths over the
ring to mirrored columns, and the tail rail crosses both. That leaves fb
0.016 fF above fa, and every extracted amplifier decides a 0.5 mV input the
right way at tt.

Input wiring coupled the wells
------------------------------

With ``sense_columns`` extracted, the read bench's well_skew rose from 4.6 mV
to 6.03 mV at ff and from 3.56 mV to 4.64 mV at tt. The extraction couples
each input to its own well by 0.60 fF, each pair drain to its well by 0.68 fF,
and the tail to each well by 0.81 to 0.83 fF. To see which of them counts, the
ff read was run again in ngspice on the extracted netlist of that run, with
one group of these capacitors taken out of all four amplifiers at a time.

.. list-table::
   :header-rows: 1

   * - Capacitors taken out
     - well_skew at ff (mV)
   * - none
     - 6.03
   * - drain to well
     - 5.89
   * - input to well
     - 5.06
   * - tail to well
     - 5.87
   * - all three
     - 4.77

The input carries most of the rise. Its data line falls before sae, and the
skew is taken at the rising sae, when the drains are still precharged. With
every coupling gone the figure is still 4.77 mV, so no routing can bring it
much below that.

Raising a route to met2 or met3 does not help. Magic gives each edge of a wire
a fringe to the well of 37.8 aF/um on met2 and 41.0 aF/um on met3, so a wire
over the bare well picks up about 65 aF per micron on either. An li strip on
vdd under a met2 wire, 0.2 um wider than the wire on each side, removed only
12 % of that in a test structure, because the fringe reaches past the strip.
Of the input's 0.60 fF, about 0.28 fF sits at the gate contact and 0.18 fF on
the lead across the 3.2 um well margin, and both stay while the device keeps
its distance from the well edge. Another 0.08 fF came from the lead crossing
the met1 tap strap. The strap is now open under the gate lead, with every tap
still on it, and the input couples to its well by 0.52 fF. The read then gave
these figures (``signoff sim`` of the read, extracted block).

.. list-table::
   :header-rows: 1

   * - Corner
     - well_skew before (mV)
     - well_skew after (mV)
     - access after (ns)
   * - tt
     - 4.64
     - 4.55
     - 1.857
   * - ff
     - 6.03
     - 5.90
     - 1.431
   * - sf
     - 5.18
     - 5.07
     - 1.634
   * - fs_hot (crossing)
     - 6.36
     - 6.23
     - 1.753

At tt and ff the access time and q_glitch did not change, and the decisions
of the block alone are as before.

Decisions near balance followed the held q
------------------------------------------

The model bench's first path run gave the amplifiers input splits from 10 mV
to 700 mV, alternating in sign so that every q toggled. Every 10 mV split was
decided the way that kept q, against its sign. The path run was then repeated
at tt with the same split on all four amplifiers, two of them holding q at 1
and two at 0. At +10 mV and at +15 mV the amplifiers holding 0 decided 0 in
every read, while at +20 mV and +30 mV all four decided 1. At ss, +20 mV was
decided correctly.

The output latch loads out and outb with the gates of its set and reset
stacks, and the channel under each gate depends on the value it holds, so the
two outputs carry unequal loads and the amplifier leans toward the held q by
15 mV to 20 mV at tt. The trim benches loaded the amplifiers with fixed kit
gates and never saw this. On silicon the trim reads its decisions through q in
test mode, so a scan that starts with q at 1 could stop about three settings
late.

The output latch now takes out and outb through two equal inverters each, so
both outputs see the same load in every reset phase whatever q holds, and the
trim benches load the amplifiers with the output latch itself. The same path
run at tt, with the amplifiers starting two at q = 1 and two at q = 0, then
decided every read by the sign of the split at +2 mV and at -2 mV, and at +10
mV and +15 mV. The buffers added 35 ps to the access at tt (read bench, 2.036
ns before and 2.071 ns after, ``signoff sim`` with ``sense_columns``
extracted). The model bench keeps its splits at 40 mV and above, and the model
leaves out the amplifier's own noise near balance.

Latch delay moved with the split
--------------------------------

Timed from the losing amplifier output at half of vdd, the output latch took
0.34 ns after a 700 mV split and 0.56 ns after a 40 mV split at tt, because
near balance the output is still falling slowly when it passes vdd/2, and the
latch's set and reset stacks trip well below that. The amplifier's decision is
now timed where its falling output reaches a quarter of vdd. The latch then
takes 0.20 to 0.21 ns to raise q and 0.13 to 0.20 ns to lower it over the
whole range, and the resolution law carries the rest.

Whole array made the line run slow
----------------------------------

With the whole ``bitcell_array`` on the column mux, ngspice spent 62 s to
77 s expanding subcircuits for a 4 ns run at tt, against 6.5 s of analysis
(its own timing report). The unselected columns reach the data lines only
through read mux devices that are off, so the line run now places only the
selected column of each bit (16 cells and the array's 5.6 fF of wire on each
bitline) and holds the other bitlines at vdd. The run takes 8 s and gives the
same line capacitance to within 0.01 %.

Forked decisions took the last amplifier's values
-------------------------------------------------

The first model forked one decision a bit from an automatic task with
``fork ... join_none``. Icarus gave every forked block the arguments of the
last call, so all four bits were decided with amplifier 3's split. Each
amplifier now has its own always block under a generate loop, which races its
decision delay against the fall of sae.

Known trim bits read as unknown
-------------------------------

Inside a function, Icarus returned 1 from ``$isunknown`` of a concatenation of
trim_en and an indexed part-select of trim with every bit known, so every
test-mode read gave an unknown q. The part-select is now copied into a
variable and each part is checked on its own.

Replica loads typed ten times long
----------------------------------

The planted fault ``replica_load_long`` types all three read replica loads of
the sense timer 12 um long in place of 1.2 um. On a copy of the project with
the patch applied, ``signoff sim signoff/sram64x4.toml model --corner ss``
gave the figures below, beside the same bench at ss without the patch. The
model takes its sae delay from the timer's own block run, so its access moves
with the transistors' and fails model_access_time.

.. list-table::
   :header-rows: 1

   * - Figure at ss
     - Unfaulted
     - Faulted
   * - rclk to sae in the path run (ns)
     - 1.397
     - 7.197
   * - model access (ns)
     - 2.733
     - 8.534
   * - transistor access (ns)
     - 2.751
     - 8.545
   * - model against transistors (%)
     - -0.65
     - -0.13


Benches too slow for the CI budget
----------------------------------

``make test`` through ``.ci/run`` took 69.2 minutes on 8 cores at commit
c2e4e31, against the 50 minutes of the Design review (C11). A profile of the
first 600 ns of the march at tt (its deck from that run, ngspice alone with
signoff's start-up file and ``rusage all``) spent 10 s reading and expanding
the netlist and 193 s in the transient: 3618 time points, 661 of them
rejected, 18214 Newton iterations, and 136 s of that in loading the device
equations. Most of the array's cells hold still in any cycle, so the
simulator's bypass, which reuses a device's last evaluation while its
terminal voltages move less than the tolerances, brought the load to 92 s
and the transient to 146 s. Gear in place of the trapezoidal rule took 250 s
on the same 600 ns, because it took 5446 time points.

Each deck that takes the bypass was checked with and without it, on copies
of commit 185623d (sense_columns extracted, the sequencer routed with its
clkbuf_8 tree, the rest schematic). In the trim rows and the rows at tt the
copy gave the bypass to every deck through signoff's spice options. In the
rows at ss and in the trimrange and testmode rows it took the bypass deck by
deck, as committed.

.. list-table::
   :header-rows: 1

   * - Run (``signoff sim`` unless named)
     - Without bypass
     - With bypass
   * - trim at tt, 4 samples: offsets before, after, rate (mV)
     - -11.812 to 9.1875, -1.9531 to 1.9434, -0.1692 to 0.4353
     - the same
   * - trim at tt, 4 samples: CPU (s)
     - 828
     - 660
   * - read at tt: access (ns)
     - 2.0706
     - 2.0703
   * - read at tt, 85 C: access (ns)
     - 2.1538
     - 2.1507
   * - read at tt: well_skew (mV)
     - 4.581
     - 4.597
   * - read and model at tt: CPU (s)
     - 754
     - 586
   * - read at ss, 0.1 ns step: access (ns)
     - 3.0518 (CI run of c2e4e31)
     - 3.0699
   * - read at ss, 0.02 ns step to 170 ns (ngspice alone): access (ns)
     - 3.0194
     - 3.0186
   * - model at ss: model access (ns)
     - 3.0382 (CI run of c2e4e31)
     - 3.0380
   * - trimrange at tt and ss: shifts and largest step (mV)
     - 36.375, -36.375, 5.375 and 33.062, -33.0, 5.0 (CI run)
     - the same
   * - testmode at tt and ss: tester current (uA)
     - 0.4754 and 0.4465 (CI run)
     - 0.4758 and 0.4429
   * - disturb and testmode at tt and ss: errors
     - 0
     - 0

At the 0.1 ns step the bypass puts the ss read 0.6 % further above the
0.02 ns answer (1.7 % above it in place of 1.1 %), on the slow side of an
upper limit. At the 0.02 ns step it moves the access by 0.03 %. The march,
read, testmode and disturb decks, the sense slice of the trim, trimrange and
model benches, and the model bench's path run now take the bypass. The model
bench's line run does not: with the bypass on every deck, its line floor at
ss moved from 845.6 mV to 861.9 mV. The cell, standby, wellcurrent, power and
bitline decks were not checked and stay without it.

Two cuts were tried and left out. A trim warm-up of 80 ns in place of 160 ns
(bypass on, 4 samples at tt) cut the CPU to 524 s but moved offset_rate from
-0.169 to 0.435 mV to -0.074 to 0.581 mV, so the wells had not settled. A
50 ps step in place of 20 ps in the model bench's path run, tried with the
bypass on every deck, cut the block runs at ss from 206 s to 118 s of CPU but
moved the amplifier's fitted time constant from 0.173 ns to 0.154 ns and
rclk to sae from 1.402 ns to 1.423 ns.

With both changes, ``make test`` through ``.ci/run`` on a clean clone at
commit 52458b2 (empty HOME) took 54.6 minutes in place of 69.2: the spec
stage 39.4 minutes in place of 50.8, with the march at 19.8 to 22.9 minutes a
corner in place of 30.3 to 36.5, and the faults stage 14.2 in place of 17.4.
Every row was met again. The access at ss rose from 3.052 ns to 3.076 ns and
the supply current fell from 118.01 uA to 108.06 uA (smaller clock tree). The
run is still over the 50-minute bound. The spec stage kept all 8 cores busy
(the run folders' times add to 314 minutes: march 107, trim 93, model 26,
cell 25, read 16, trimrange 15, testmode 11, disturb 10, the rest 11), and
the faults stage is set by the model bench's fault, which runs the bench at
five corners on two cores, three rounds of runs that took 4.6 to 5.2
minutes each.

