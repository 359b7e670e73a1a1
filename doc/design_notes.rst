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


A second round of speed settings was checked on each row's own corners and
every sample, at commit 1ab0bf1 (sense_columns extracted, the sequencer as
routed). The first 600 ns of the march at tt, run with ngspice alone on its
deck with signoff's start-up file and ``rusage all``, took 2824 time points,
500 of them rejected, and 16746 Newton iterations, 122 s of its 165 s of
transient in loading the devices. About a third of the points come from the
1 ns maximum step, and the rest from the truncation error and the stimulus
edges. Doubling the truncation tolerance (trtol 14) took 2161 points, 141
rejected, and 12808 iterations. On the first 1700 ns (64 writes and 20 reads)
it moved no q edge by more than 39 ps, the wordline by at most 11 ps and q at
the sampling instant by at most 0.17 mV. A tolerance of 30 moved q edges by
245 ps and was left out. A 10 ns maximum step saved 4 to 8 % and an abstol of
1e-10 changed no count.

The cell's cycle run held a 0.1 ns step over all 85 ns. With the step allowed
to grow to 1 ns, a truncation tolerance of 1 and the bypass, it takes 616
points in place of 965, and the wordline widths land within 10 ps of a
0.02 ns step on the four samples checked, where the fixed step was up to 79 ps
off. A 0.5 ns maximum step at the default tolerance saved more but put the
write wordline at ss sample 2 at 2.004 ns against 1.768 ns at 0.02 ns, so it
was left out. The cell bench's two ngspice starts a sample stay, because both
decks must draw the same mismatch.

.. list-table::
   :header-rows: 1

   * - Row (corners, samples)
     - Before
     - After
     - Setting
   * - function, function_typical (five corners)
     - 0 errors
     - 0 errors
     - march trtol 14
   * - supply_current (tt), uA
     - 108.060
     - 107.896
     - power bypass and trtol 14
   * - bitline_differential (ss), mV
     - 569.897 (reads 569.90 to 576.20)
     - 569.913 (reads 569.91 to 570.75)
     - bitline bypass and trtol 14
   * - standby_current (ff), uA
     - 8.45325
     - 8.45333
     - standby bypass
   * - well_current (ff), uA
     - 0.0010978
     - 0.0010824
     - wellcurrent bypass
   * - write_disturb (five corners)
     - 0 errors
     - 0 errors
     - disturb trtol 14
   * - cell rows (five corners and sf at 1.62 V, -40 C, 30 samples each)
     - SNM sigma/mean 0.05921, floor 285.736 mV, write margin
       sigma/mean 0.10999, sf cold 0.05974, no flip or failure
     - the same on every sample
     - cell cycle run: bypass, trtol 1, 1 ns maximum step
   * - test_mode_tester_current (five corners), uA, left out
     - 0.4440 to 0.4787
     - 0.4336 to 0.4691
     - testmode trtol 14, 3 % less CPU

Every move is under a tenth of its row's margin. The testmode setting passed
that test too, but saved too little to keep. The read deck with trtol 14
(``signoff sim signoff/sram64x4.toml read --corner tt,ss,ff,sf,fs`` on a
copy of commit f82c08d, against the read runs of that commit's two-core CI
run) moved well_skew by up to 0.125 mV (4.995 mV to 4.870 mV at sf), against
0.096 mV, a tenth of its margin, and the access by up to 60 ps (fs), for about
a twentieth less CPU, so it was left out.

CPU time (user and system, ``/usr/bin/time -v``, on a loaded eight-core
machine, with up to three runs side by side):

.. list-table::
   :header-rows: 1

   * - Run
     - Before (s)
     - After (s)
   * - march tt / ss
     - 1232 / 1429
     - 889 / 1108
   * - march ff / sf / fs
     - not measured
     - 931 / 951 / 1067
   * - cell, 180 runs
     - 1041
     - 877
   * - power tt
     - 295
     - 174
   * - bitline ss
     - 143
     - 91
   * - disturb tt
     - 73
     - 63
   * - standby ff
     - 95
     - 85
   * - wellcurrent ff
     - 27
     - 22

The march's slowest corner (ss) took 19.3 minutes of wall time in place of
23.8, so its time limit is now 30 minutes. A whole-macro run peaks at 2.38 GB,
the standby deck at 3.60 GB (it holds a second array), and a cell run at
0.49 GB.

The runs were ``signoff sim signoff/sram64x4.toml march --corner C -j 1`` at
commit 257d027 for each corner, ``signoff sim signoff/sram64x4.toml cell`` at
1ab0bf1 and at 2034cbf, ``signoff sim signoff/sram64x4.toml testmode
disturb`` at c8f1c6e, and ``signoff sim`` of power (tt), bitline (ss), standby
(ff), wellcurrent (ff) and disturb (tt) at 012b73a. The runs before each
change were the same commands at 1ab0bf1, or ngspice alone on those decks with
the option line taken out or added.

Trim bench cost
---------------

A profile of sample 1 of the trim bench at tt (commit 1ab0bf1, extracted
sense_columns, the rest schematic, the bench's process time around each
transient and ngspice's ``rusage``) spent 165 s of CPU in 22 transients of
386 cycles. Each operating point took 0.016 s, so a restart costs its warm-up
and not its operating point. The 160 ns warm-ups made up 176 of the cycles at
about 0.40 s a cycle, and the cycles near balance at the end of a search took
0.6 to 0.75 s. The search with sae on every fourth cycle took 20 s, because
its quiet cycles cost 0.17 s. The scan took eight steps of nine cycles.

Three changes cut the bench without changing the stimulus before any decision
of the trimmed and rate searches. The scan starts at the setting where every
untrimmed offset, with 0.5 mV added, would still read 1 at steps of 5.0 mV
(the steps at tt are 5.0 to 5.4 mV). Each scan step starts from the operating
point, and the offset rises with every step (trim_step_rising), so where all
amplifiers read 1 at the start they read 1 at every lower setting. If any
amplifier reads 0 there, the scan starts again from the most negative setting.
Every search round now stops 12 ns into its last cycle, after sae falls, and
its time points up to the stop are those of a round run to the end of the
cycle. The rounds of the untrimmed search continue one transient through
ngspice's stop and resume, with the tester waveform altered between rounds,
so that search is warmed up once. Its row has no limit, and it only sets
where the scan starts.

The searches at the flipping setting, the setting below it and the chosen
settings still start every round from the operating point. Continuing their
rounds moved the offset one setting below the flip by a search step, because
the wells keep some memory of the preceding differentials, and that moved the
windows of the trimmed and rate searches.

While a stop is set, ngspice keeps every node voltage, and ``delete all``
also deletes the deck's ``.save``. The bench therefore deletes its stops by
number, and a round that is not continued ends its transient at the stop.

.. list-table:: Trim bench at tt, 30 samples, ``signoff sim signoff/sram64x4.toml trim --corner tt -j 3`` under ``/usr/bin/time -v``
   :header-rows: 1

   * - Figure
     - Commit 1ab0bf1
     - Commit b081528
   * - offset_trimmed (mV)
     - -2.5703 to 2.5469
     - the same, every value
   * - offset_rate (mV)
     - -0.2803 to 0.4463
     - the same, every value
   * - offset_untrimmed (mV)
     - -17.4375 to 18.6875
     - the same range, 4 of 120 values 0.125 mV away
   * - Settings
     -
     - the same in all 30 samples
   * - Scan steps
     - 296
     - 152
   * - CPU, user and system (s)
     - 5490.5
     - 4483.7
   * - Peak resident memory (MB)
     - 267
     - 266

Two cuts were tried and left out. Continuing the rounds of every trim search
(samples 1 to 6 at tt, one run at a time) cut the CPU from 171.2 s to 113.2 s
a sample, but moved offset_rate by up to 0.177 mV (15 of 24 values), against
0.045 mV, a tenth of its margin, and offset_trimmed by up to 0.070 mV.
Continuing the rounds of each trimrange pass at tt cut its CPU from 161.5 s to
110.7 s, but moved shift_negative_mv from -36.375 mV to -36.750 mV, against
0.30 mV, shift_positive_mv from 36.375 mV to 36.625 mV and step_max_mv from
5.375 mV to 5.5 mV. The offset_rate figure comes from two searches with a
0.25 mV resolution, about five times the move that its margin allows, so any
change of the stimulus ahead of those searches moves it by a search step.

The trimrange bench also prints step_min_mv, the smallest offset step between
adjacent settings in signed order. It was 5.000 mV at tt on commit c87a0eb and
-5.500 mV with ``tests/faults/trim_sign_swapped.patch`` applied to a copy
(``signoff sim signoff/sram64x4.toml trimrange --corner tt``, 163 s and 157 s
of CPU). The project row trim_step_rising holds it at 1 mV or more at tt, and
the sign-swap fault now aims at that row, so it reruns trimrange at one corner
in place of five.

Model bench cut for the CI budget
---------------------------------

The model bench cost 252 s to 285 s of CPU a corner at commit 1ab0bf1, 21.8
CPU minutes over its five corners, against the 8 minutes that the CI budget
gives it (sram64x4 architecture, Beyond the specification). Its path run and
its transistor read took four fifths of that, and both are bound by their
largest step rather than by activity. The path run took 8146 time points in
160 ns at its 20 ps step, and the transistor read 2427 points in 180 ns at
0.1 ns, so a quiet nanosecond costs as much as a busy one. The cut therefore
comes from simulated time, with every step, solver and bypass setting left as
it was.

The path run now makes three reads in place of six. Their splits hold each of
the six sizes once with each sign (12 decisions in place of 24), and every q
still toggles in every read. Its cycles start 10 ns earlier after the same
reset, and it stops 2 ns after clk falls in the last read, so it covers 82 ns
in place of 160 ns. The transistor read keeps the read bench's two timed
reads, each right after a write of the opposite value to word 16, and leaves
out the read bench's first three cycles, which write the far word and word 0
and read word 0 only to set q. Initial conditions on the array and the output
latches put the far word and q where those cycles leave them, the bench checks
q before the first timed read, and the run stops when clk falls in the second
timed read (110 ns in place of 180 ns). The bench now prints the CPU time of
each part.

Every figure that the bench prints was compared at the five corners of its
rows, which have no mismatch samples. The line run, offset run, taps,
body-effect terms, timer delays and write pulse are unchanged (rclk to sae
moved by at most 0.2 ps, the latch delays by at most 0.3 ps). The resolution
law moved, because the first read after the write decides 14 ps to 31 ps
slower than the later reads at the same split (0.843 ns against 0.818 ns at
40 mV and tt) and now carries a third of the decisions in place of a sixth. It
puts the model's access 4 ps to 6 ps later. In the transistor read, sae moved
by at most 1.5 ps, but the access rose by 3 ps to 12 ps, because its timed
reads come 60 ns earlier and after one read fewer than in the read bench.

.. list-table::
   :header-rows: 1

   * - Figure (before at 1ab0bf1, after at 7d4e34a)
     - tt
     - ss
     - ff
     - sf
     - fs
   * - model access (ns)
     - 2.0542, 2.0596
     - 3.0350, 3.0406
     - 1.5973, 1.6019
     - 1.8396, 1.8437
     - 2.5008, 2.5057
   * - model against transistors (%)
     - -0.596, -0.886
     - -1.339, -1.261
     - -0.714, -0.738
     - +0.909, +0.719
     - -1.308, -1.572
   * - transistor access (ns)
     - 2.0665, 2.0780
     - 3.0762, 3.0794
     - 1.6087, 1.6138
     - 1.8230, 1.8305
     - 2.5339, 2.5457
   * - read bench's access, CI run of 52458b2 (ns)
     - 2.066
     - 3.076
     - 1.609
     - 1.823
     - 2.534
   * - resolve_t0_ns
     - 0.4808, 0.4869
     - 0.5187, 0.5268
     - 0.4537, 0.4583
     - 0.4649, 0.4692
     - 0.5144, 0.5204
   * - resolve_tau_ns
     - 0.2099, 0.2067
     - 0.1730, 0.1748
     - 0.1443, 0.1403
     - 0.1594, 0.1552
     - 0.2102, 0.2055
   * - resolve_v1_mv
     - 164.1, 162.2
     - 231.7, 213.8
     - 291.7, 298.5
     - 251.2, 257.0
     - 166.0, 166.0
   * - CPU, user and system (s)
     - 258.6, 159.3
     - 284.6, 166.8
     - 258.1, 160.8
     - 256.0, 162.7
     - 252.3, 181.4
   * - CPU of the path run (s)
     - 104.9, 49.0
     - 126.2, 50.5
     - 102.7, 45.9
     - 105.6, 46.0
     - 98.5, 45.8
   * - CPU of the transistor read (s)
     - 102.2, 61.4
     - 106.4, 65.2
     - 104.1, 64.6
     - 101.9, 65.5
     - 100.3, 83.9

The line run took 6 s to 8 s and the offset run 41 s to 45 s at every corner,
before and after. Peak memory stayed at 2.38 GB, in the transistor read.

model_access_time (at most 6 ns) had its worst figure at 3.035 ns, so a tenth
of its margin is 0.297 ns. The largest move was 5.6 ps at ss, and the worst
figure moved from 3.035 ns to 3.041 ns. model_agreement (within 10 %) had its
worst at -1.34 %, so a tenth of its margin is 0.87 points. The largest move
was 0.29 points at tt, and the worst figure moved from -1.34 % (ss) to -1.57 %
(fs), by 0.23 points. Both rows stay inside a tenth of their margins.

A first version of the transistor read (commit 7f71d9f) kept the read bench's
write of the far word and started 20 ns later. It raised the transistor access
by 3 ps to 13 ps and moved model_agreement at ff by 0.50 points, from -0.71 %
to -1.21 %, and was replaced.

The whole bench now costs 13.9 CPU minutes over five corners, 5.9 more than
its budget. The offset run, the trim benches' search on the sense slice, takes
42 s of each corner. The path run's step and the line run's bypass stay as
they are (Benches too slow for the CI budget).

The planted fault replica_load_long now runs only on the model bench
(replica_load_long_model), and its transistor read gives the faulted
transistor access beside the model's. The entry that reran the read bench at
five corners for access_time was dropped. On a copy of commit 7d4e34a with
``tests/faults/replica_load_long.patch`` applied, model_access_time failed at
ss and fs.

.. list-table::
   :header-rows: 1

   * - Corner
     - rclk to sae, unfaulted and faulted (ns)
     - Model access, unfaulted and faulted (ns)
     - Transistor access, unfaulted and faulted (ns)
   * - tt
     - 0.952, 4.609
     - 2.060, 5.717
     - 2.078, 5.740
   * - ss
     - 1.403, 7.191
     - 3.041, 8.829
     - 3.079, 8.893
   * - ff
     - 0.722, 3.613
     - 1.602, 4.494
     - 1.614, 4.492
   * - sf
     - 0.834, 4.193
     - 1.844, 5.204
     - 1.830, 5.199
   * - fs
     - 1.205, 5.925
     - 2.506, 7.227
     - 2.546, 7.275

The faulted run took 840 s of CPU over the five corners (14.0 CPU minutes),
and 8.6 minutes of wall time two runs at a time. On a copy of commit 1ab0bf1
with the same patch, the model bench took 1294 s over the five corners, with
the faulted model access at 8.817 ns and the transistor access at 8.874 ns at
ss, and the read bench took 1489 s over its ten points, of which the dropped
entry reran the five at the corners' own temperatures.

The runs were ``signoff sim signoff/sram64x4.toml model --corner C`` at each
corner on a copy of commit 1ab0bf1 with the CPU of each part printed, the same
on a copy of commit 7d4e34a, and ``signoff sim signoff/sram64x4.toml model
--corner tt,ss,ff,sf,fs -j 2`` on copies of 1ab0bf1 and 7d4e34a with the
patch applied (and ``read`` in place of ``model`` on the copy of 1ab0bf1),
each under ``/usr/bin/time -v`` for the CPU and peak memory. Every run
simulated sense_columns extracted, the sequencer as routed, and the rest as
schematic.

CPU of one CI run
-----------------

``.ci/run`` ran on a clean clone of commit f82c08d with an empty HOME, under
``taskset -c 0,1`` so that signoff ran two runs at a time as on a two-core
machine, and under ``/usr/bin/time -v``. It ended with rc 0, SIGNOFF PASS on
both configurations, and took 133.9 minutes of wall time and 255.4 CPU
minutes (15219 s user, 107 s system). The spec stage of ``signoff/sram64x4.toml``
took 118.9 minutes and its faults stage 14.0 minutes. The peak resident
memory of one process was 3.60 GB (the standby deck). Cores 2 to 7 ran a read
bench of nine runs and a plot rerun beside it, so the figure is, if anything,
slightly long.

The CPU of each run was taken by putting ``ngspice`` and ``python3`` wrappers
ahead of the PATH for that run alone, each calling ``/usr/bin/time`` on the
real command and appending its user and system time, peak memory and working
folder to a log. A command bench's figure includes the ngspice runs that it
starts. signoff's own work (extraction, DRC, LVS) is not in the table. The
table adds up to 255.1 of the 255.4 CPU minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU (min)
     - CPU a run (s)
     - Peak memory (GB)
   * - march
     - 5 corners
     - 83.6
     - 927 (tt) to 1165 (ss)
     - 2.38
   * - trim
     - 30 samples
     - 76.2
     - 131 to 177
     - 0.27
   * - cell
     - 180 (5 corners and sf cold, 30 samples)
     - 14.1
     - 4.4 to 5.4
     - 0.49
   * - read
     - 6
     - 14.2
     - 136 to 148
     - 2.38
   * - model
     - 5 corners
     - 13.9
     - 160 to 186
     - 2.38
   * - trimrange
     - 5 corners
     - 13.5
     - 151 to 172
     - 0.26
   * - testmode
     - 5 corners
     - 9.1
     - 106 to 114
     - 2.38
   * - disturb
     - 5 corners
     - 5.9
     - 64 to 88
     - 2.38
   * - power, bitline, standby, wellcurrent
     - 4
     - 5.9
     - 22 to 160
     - 3.60
   * - flow (build and bench), seqbench, seqreset, pytest, sense_columns
     -
     - 2.1
     -
     - 0.60
   * - faults: replica_load_long_model
     - 5 corners
     - 14.0
     - 158 to 200
     - 2.38
   * - faults: trim_sign_swapped, write_gate_we_inverted
     - 2
     - 2.6
     -
     - 0.26

The march and the trim take 160 of the 255 CPU minutes. Against the CI budget
of about 225 CPU minutes the run is 30 minutes over, and on two cores it is
14 minutes over CI's limit of 120 minutes, so a two-core machine cannot land
it yet. The march is 26 minutes inside its 110, the trim 26 over its 50, and
the faults 7 over their 10. The trim cannot come down further without moving
offset_rate, whose margin allows 0.045 mV, under a fifth of its search's
resolution (Trim bench cost).

Third cut of the CI time
------------------------

The benches that hold a fixed 0.1 ns step over a whole-macro run spend most
of their points where nothing moves: the read deck takes at least 2800
points in its 280 ns, although its clock edges need only a few nanoseconds
of each 20 ns cycle. The read, testmode and bitline decks and the model
bench's transistor read now print at 0.1 ns but let the step grow to 1 ns
(``.tran 0.1n T 0 1n``), so the truncation error, and not the step limit,
sets the step at the edges. The standby deck, whose clock is stopped, lets
its step grow to 10 ns and takes 93 points in each 400 ns run in place of
444. The model bench's offset run continues the rounds of its search in one
transient, warmed up once, as the untrimmed search of the trim bench does.

Every figure that these changes touch was compared at every corner of its
rows, with ``signoff sim`` on two copies of commit 1388774 (one with the
change, one without), except tt of the read deck, whose figures before come
from ``signoff sim signoff/sram64x4.toml read --corner tt`` on the
repository itself at that commit. All runs are on the schematic netlists
that signoff gives a bench here (sense_columns extracted, the sequencer as
routed).

.. list-table:: Figures before and after, and a tenth of each row's margin
   :header-rows: 1

   * - Row, corner
     - Before
     - After
     - A tenth of the margin
   * - access_time (ns): tt, ss, ff, sf, fs
     - 2.06646, 3.07621, 1.60872, 1.82304, 2.53393
     - 2.08035, 3.06885, 1.60667, 1.82505, 2.53883
     - 0.277
   * - access_time_ss_hot (ns): ss, 85 C
     - 3.23461
     - 3.23056
     - 0.277
   * - q_glitch (%): tt, ss, ff, sf, fs
     - 0.0183, 0.0241, 0.0516, 0.0343, 0.0232
     - 0.0284, 0.0167, 0.0505, 0.0344, 0.0249
     - 0.995
   * - well_skew (mV): tt, ss, ff, sf, fs
     - 4.6023, 3.1446, 6.0407, 4.9946, 4.0413
     - 4.6145, 3.1387, 5.9587, 4.9910, 4.0662
     - 0.096
   * - test_mode_decisions, test_mode_readback: five corners
     - 0 errors
     - 0 errors
     -
   * - test_mode_tester_current (uA): tt, ss, ff, sf, fs
     - 0.4751, 0.4440, 0.4622, 0.4787, 0.4600
     - 0.4880, 0.4682, 0.4607, 0.4652, 0.4635
     - 0.152
   * - bitline_differential (mV): ss
     - 569.91 (reads 569.91 to 570.75)
     - 573.81 (reads 573.81 to 580.59)
     - 52
   * - standby_current (uA): ff
     - 8.45333
     - 8.45340
     - 0.155
   * - model_access_time (ns): tt, ss, ff, sf, fs
     - 2.05956, 3.04060, 1.60191, 1.84365, 2.50569
     - 2.05957, 3.04061, 1.60191, 1.84365, 2.50570
     - 0.296
   * - model_agreement (%): tt, ss, ff, sf, fs
     - -0.886, -1.261, -0.738, +0.719, -1.572
     - -1.183, -1.538, -0.767, +0.806, -1.985
     - 0.843

The largest move against its tenth is well_skew at ff, 0.082 mV against
0.096 mV, and it moves the row's worst figure down. The access moves by at
most 14 ps (tt), and the model bench's transistor access by 6 to 11 ps at
tt, ss and fs, which moves model_agreement by at most 0.41 points (fs). The
offsets of the model bench's offset run at full code moved by 0.12 to
0.37 mV (for example -36.19 to -36.44 mV at tt for sign 1, code 7), which
changes the model's body-effect slopes by under 1 % and its access by
0.01 ps.

CPU, each pair run side by side with ngspice alone on signoff's deck and
start-up file under ``/usr/bin/time`` (user and system): the read at tt
151.7 s before and 108.1 s after, the testmode deck at ss 105.9 s and
81.2 s, the bitline deck at ss 91.1 s and 68.7 s. The model bench (``signoff sim signoff/sram64x4.toml model --corner
tt,ss,ff,sf,fs``, the bench's own CPU report) took 916 s before and 762 s
after over five corners: its offset run fell from 42.7 to 45.2 s to 31.6 to
33.6 s a corner, and its transistor read from 64.7 to 92.4 s to 48.9 to
71.5 s. The model bench runs twice in CI, once for its rows and once under
the planted fault replica_load_long_model.

The trimrange bench now runs its passes through the same search rounds as
the trim bench (each round from the operating point, stopping 12 ns into its
last cycle), and the slice's separate plain evaluation is gone. Its offsets
at all 15 settings came out the same, to the last digit, at all five
corners, and so did its CPU.

Four more cuts were tried and left out:

- A 2 ns largest step in the march (``.tran 1n 5140n 0 2n``) took 5 to 8 %
  fewer points at every corner, with 0 errors, but moved q edges by up to
  94 ps at ss and 104 ps at fs (after the first read), against at most
  18 ps at tt, ff and sf. The march's clock edges need the 1 ns limit more than
  its CPU needs the cut.
- A 1 ns largest step with a truncation tolerance of 1 in the read deck,
  the cell deck's setting, took 203 s at tt in place of 152 s.
- A 0.1 ns largest step with a truncation tolerance of 1 in the model
  bench's path run, in place of its fixed 20 ps step, cut the run by a
  quarter but moved the model's access by 15 ps at tt and rclk to sae by
  4 ps, so that with the transistor read's own move model_agreement would
  have moved by about 1.4 points, against 0.84.
- A 1e12 Ohm shunt on every node (``.option rshunt``) left the march's
  Newton iterations at 8448 in place of 8454 over its first 400 ns.

Including only the two cells that the cell deck uses from the kit's cell
library, in place of the whole library, gave the same waveform to the last
digit but saved only 0.2 s of its 3.9 s, because the kit's device models,
not its cells, make up most of the deck's 118,575 lines. It was not taken.

``.ci/run`` then ran once on a clean clone of commit f23c7e0, as the
previous attempt did (empty HOME, ``taskset -c 0,1``, ``/usr/bin/time -v``,
``ngspice`` and ``python3`` wrappers on the PATH logging each run's CPU and
peak memory), but with nothing else simulating on the machine. It ended with
rc 0 and SIGNOFF PASS on both configurations (34 of 34 rows and 3 of 3
faults for the macro), and took 131.3 minutes of wall time and 251.3 CPU
minutes (14969 s user, 108 s system). The spec stage took 117.5 minutes
and the faults stage 12.9. The table gives the CPU of each bench in that run
beside the run at commit f82c08d (CPU of one CI run).

.. list-table:: CPU by bench, ``.ci/run`` on two cores
   :header-rows: 1

   * - Bench
     - Runs
     - f82c08d (min)
     - f23c7e0 (min)
     - CPU a run at f23c7e0 (s)
   * - march
     - 5 corners
     - 83.6
     - 85.4
     - 946 (tt) to 1214 (ss)
   * - trim
     - 30 samples
     - 76.2
     - 76.2
     - 129 to 180
   * - cell
     - 180
     - 14.1
     - 14.9
     - 4.5 to 5.6
   * - read
     - 6
     - 14.2
     - 10.8
     - 100 to 114
   * - model
     - 5 corners
     - 13.9
     - 13.1
     - 144 to 189
   * - trimrange
     - 5 corners
     - 13.5
     - 14.0
     - 154 to 178
   * - testmode
     - 5 corners
     - 9.1
     - 6.9
     - 80 to 86
   * - disturb
     - 5 corners
     - 5.9
     - 6.6
     - 68 to 102
   * - power, bitline, standby, wellcurrent
     - 4
     - 5.9
     - 5.7
     - 24 to 191
   * - flow, seqbench, seqreset, pytest, sense_columns
     -
     - 2.1
     - 1.8
     -
   * - faults: replica_load_long_model
     - 5 corners
     - 14.0
     - 12.9
     - 143 to 181
   * - faults: trim_sign_swapped, write_gate_we_inverted
     - 2
     - 2.6
     - 2.9
     -

The changed benches gave back 7.7 CPU minutes (read 3.4, testmode 2.2,
model 0.8 and its fault 1.1, and 0.2 for power, bitline, standby and
wellcurrent together, where the standby deck took 63 s against up to 160 s
for one deck of that group before), but the benches whose decks did not
change ran 2 to 12 % slower than in the f82c08d run (march 1.8 minutes, cell
0.8, trimrange 0.5, disturb 0.7), so the whole run fell by only 4.1 CPU
minutes and 2.6 minutes of wall time. The earlier run had a
read bench and a plot on the machine's other six cores; this one had none,
so that load did not make the earlier figure long.

The run is still over the budget's 225 CPU minutes, the 105 minutes on two
cores and CI's own 120 minutes, and this is the third recorded attempt. The
march and the trim take 161.6 of the 251.3 CPU minutes. The trim's figures
are fixed by its procedure: offset_rate's tenth of margin (about 0.05 mV) is
under a fifth of its search's 0.25 mV resolution, so any change of the
stimulus ahead of its searches moves it by a search step (Trim bench cost),
and its tolerance and warm-up failed the same test before. The march's one
untried lever, a larger step, moved q edges by up to 104 ps. The other
benches together take about 90 CPU minutes, so even with all of them halved
CI would stay near 205 CPU minutes and about 107 minutes on two cores.
ci_wall_time therefore stays in ``signoff/pending`` as unmet, with its best
figures from this run.

Offset at the search's common mode
----------------------------------

The first plan of the power-up search held the data lines at vdd through
the precharge during its decisions, while the trim bench and the residual
row hold the tester pins at vdd - 50 mV through 50 Ohm. ``make
trim-common-mode`` runs the trim bench's offset search (0.25 mV resolution,
one decision a point) at both common modes on the bench's 30 samples at tt,
with the trim at code 0 and at the nearer of the two settings on either side
of the trim's scan. That setting matched the trim bench's choice on 118 of
the 120 amplifiers, and the offsets there at vdd - 50 mV lay within 0.23 mV
of the trim bench's trimmed offsets. The figures come from the schematic
slice with ``sense_columns`` extracted (``signoff sim trim/common_mode.toml
common_mode --corner tt -j 3`` on commit dfdc42d with the bench added).

.. list-table:: Offset at vdd less offset at vdd - 50 mV, 30 samples at tt
   :header-rows: 1

   * - Figure
     - Trim at code 0
     - Near the trimmed setting
   * - Largest magnitude (mV)
     - -3.625 (sample 7)
     - -4.000 (sample 7)
   * - Mean (mV)
     - +0.153
     - +0.133
   * - Mean magnitude (mV)
     - 1.101
     - 1.158
   * - Positive, negative, zero (of 120)
     - 68, 51, 1
     - 64, 49, 7

The difference follows the amplifier's own mismatch, about 0.16 mV for each
mV of untrimmed offset (correlation 0.78), and its sign changes from one
amplifier to the next. With half a step (2.69 mV), the curvature over half a
segment (taken as 0.3 mV), the neighbours' pull (0.25 mV) and the settling
error (0.3 mV), a search that decides at vdd would need 7.5 mV against the
4 mV row. A shift of the half-way points cannot help, because it moves every
amplifier by the same amount. The decision point was therefore moved to the
tester's common mode. During a search the sequencer holds tm high, so the
read mux and the data-line precharge stay off and the wordlines stay low, and
the test switch puts a calibration level on both inputs of every amplifier
in place of the tester pins. The level comes from ``cal_level``, a divider
of one 7.3 um unit of res_high_po over 35 times its resistance, enabled by
cal, which gives vdd - 50.4 mV at 1.8 V and vdd - 45.3 mV at 1.62 V (DC
operating point at tt) and draws about 6 uA only during a search. Its 2 pF
reservoir holds the level against the decisions' kick, which both lines of
an amplifier take through equal switches as common mode. Between the two
measured common modes the worst amplifier moves by 0.08 mV for each mV, so
the divider's few mV of error over supply cost a few tenths of a mV. The
sense timer's calibration input that the plan named is not needed and was
not kept.

Settling of the wells in the search
-----------------------------------

``make settle`` runs ``trim_string``, four ``well_bias`` and the extracted
``sense_columns`` with sae every cycle and the data lines at vdd through
50 Ohm, and moves the four amplifiers through the probe changes that a
successive approximation makes. Each count is the number of cycles until
every well, sampled just before sae, stays within 2 mV of the voltage that
it reaches 300 cycles after the change (schematic slice, ``sense_columns``
extracted).

.. list-table:: Cycles to 2 mV after a change of all four amplifiers
   :header-rows: 1

   * - Change
     - tt
     - ss
     - ff
   * - trim_en rising, taps and half-way nodes
     - 80
     - 95
     - 66
   * - point 8 to 12
     - 81
     - 95
     - 67
   * - point 8 to 4
     - 66
     - 77
     - 55
   * - point 12 to 14
     - 78
     - 91
     - 64
   * - point 4 to 2
     - 72
     - 83
     - 60
   * - half-way point to its tap (last step)
     - 40
     - 44
     - 34

The longest settle is 95 cycles at ss, so the sequencer keeps the plan's
150 cycles after each change and 256 cycles of warm-up. The extra level of
``well_bias`` adds about 2.4 kOhm to the 43 kOhm path of a tapped well, so a
tapped well recovers about 6 % slower than before. With half at 0 the wells
sit at exactly the old tap voltages, and trimrange at tt, run before the
test switch gained its calibration path, gave the same range and steps as
before to within one search step on one of the 15 settings.

Search cells in the whole-macro benches
---------------------------------------

The search adds about 3,300 transistors to the routed sequencer (55 kit
cells and 554 transistors before, 372 cells and 3,842 transistors in the
build that was measured). On a copy
of the read deck at tt, the whole macro with the search's sequencer took
206 s of analysis against 80 s with the old sequencer and the new analog
blocks, with 14 % more time points, twice the device load time per
iteration, and 4.4 GB against 2.3 GB of memory (``.option acct``, one run
each on the same machine). Every whole-macro bench would grow about as much,
so the march alone would need about 220 CPU minutes, more than CI's whole
limit on two cores, and eight whole-macro runs side by side would not fit
in the memory of an 8-core machine with 24 GB.

The sequencer therefore has a parameter POWER_UP_SEARCH. ``make sequencer``
routes it twice: ``build/sequencer.spice`` without the search, which the
whole-macro benches simulate, and ``build/sequencer_search.spice`` with it,
which the search's own bench simulates. Without the search, synthesis
removes the search's registers, trim_auto has no effect, trim_q follows
trim[15:0] and trim_done follows rst_n. The search's cost on the march and
on standby is not measured inside CI, and this stays open in
``signoff/pending``.

The standby deck of the 1d7a3d7 CI run at ff (1.98 V, 85 C) was run again
by hand in ngspice with ``build/sequencer_search.spice`` in place of the
sequencer without the search. The supply current rose from 8.457 uA to
8.499 uA, so the search's cells leak 0.042 uA, well inside the 1.5 uA of
room under the standby stretch row. The same deck took 1,358 s of user time
against 489 s and 7.6 GB against 4.9 GB, side by side on the same machine.
The march was not run with the search's sequencer.

Search on transistors
---------------------

``trim/trimsearch.py`` runs the search from the rise of rst_n on the sense
path with the sequencer as routed with its search, the sense timer, the
column mux with the precharge and the 16 cells of the read group's columns,
the test switch with the calibration level, the string, the four well
switches, the extracted ``sense_columns`` and the output latches. It reads
trim_q at trim_done, checks every well at the first decision after each
change against the string node's voltage at the operating point, and then
measures each amplifier's offset at the chosen codes through the tester
pins at vdd - 50 mV, continuing the same transient so that the mismatch draw
is the same. At the trim bench's reltol of 1e-5 this deck ran two cycles a
CPU minute, and at the default 1e-3 about nine (6.9 CPU seconds a cycle
through the first 236 cycles of the run below), so a search of 1,018 cycles
takes close to two CPU hours. The bench runs the search at 1e-3 and the
offset search at 1e-4, and it is a make target (``make trimsearch``) outside
CI, against the plan's 15 CPU minutes. Its rows stay in
``signoff/pending``.

``make trimsearch`` at commit 1d7a3d7 ran two samples at tt. In both,
trim_done rose 1,018.8 cycles after rst_n (20.381 us), against the row's
1,069. Sample 1 kept (0, 0) on amplifiers 0 to 2 and (1, 1) on amplifier 3,
and sample 2 kept (0, 1), (1, 3), (0, 1) and (1, 4). Both runs then stopped
with an error before the settle figure and the offsets: the check of the
wells sampled the cycle of trim_done at the transient's last time point,
which the interpolation refused. The interpolation now accepts the last
point, but the two-hour runs were not repeated in this session, so
trim_search_settle has no figure yet.

The offsets at the chosen codes were then measured with ``trim/trimsearch.py
--codes``, which writes the same deck with trim_auto low and the codes on
trim[15:0] (every source and device in place, so the same seed draws the
same mismatch) and runs the same test-mode offset search. On sample 1 the
untrimmed offsets were 0.56, 0.44, 2.56 and 1.81 mV, and the offsets at the
chosen codes 0.56, 0.44, 2.56 and -3.19 mV. The three amplifiers at (0, 0)
were right, and amplifier 3 kept (1, 1) where (0, 0) was nearer: its offset
at the half-way voltage between them, about -0.7 mV by the two measured
ends, read as positive. Its residual of -3.19 mV is inside the 4 mV row but
0.5 mV over half a step. The search decides at reltol 1e-3, where decisions
near balance can move by more than the 0.6 mV measured between 1e-4 and
1e-5 on the slice, and the calibration level, the settling and the
neighbours' pull add their few tenths, so a flip within about 1 mV of a
half-way voltage can go either way. On sample 2 the untrimmed offsets were
-5.44, 13.75, -3.44 and 19.94 mV, and the offsets at the chosen codes -0.44,
-1.94, 1.69 and 0.19 mV, each the nearer setting. Over the eight amplifiers
the residual lay between -3.19 mV and +2.56 mV. Each measurement at given
codes took 470 to 550 CPU seconds (runs in ``build/trimsearch_codes``).

Net name read as a simulator failure
------------------------------------

The first routed search kept a register named ``aborted``. ngspice prints
every node of the operating point, and the trim benches and the deck runner
count a line with "aborted" as a failed simulation, so any deck that holds
the sequencer would have failed. The register was renamed ``cut_short``.

Sequencer flow with a gated search clock
----------------------------------------

Clock-tree synthesis first balanced the latches' clock against the search's
gated tree, which delayed it by 2.1 ns at the slow corner, put 47 hold
buffers on the host inputs, gave negative hold slack and moved the addr
setup time to 6.17 ns. Each tree is now built for its own insertion delay
(``-no_insertion_delay``). The removal checks of the search's registers
against the gated clock added 3 ns of hold buffers on rst_n, so the gated
clock is a generated clock and the hold path from rst_n to it is false,
because the gate opens a full cycle after reset is released. The search's
registers also stayed unknown in Icarus when rst_n started at 0, because an
asynchronous reset needs a falling edge, so the benches take rst_n from x to
0 at time 0.

Static codes through reset
--------------------------

The first sequencer with the search forced trim_q to 0 while rst_n was low,
so that the reset test saw no unknown output with trim[15:0] unknown. In the
whole-macro benches, which release rst_n at 5 ns, the wells would then start
grounded and charge to their taps after reset, and the read bench takes the
settled well difference at 19 ns. trim_q now passes the static code through
reset in static mode, so the wells hold their taps from power-up as before,
and the reset test holds trim[15:0] at a code while every other input is
unknown.

CI run with the search's parts
------------------------------

``.ci/run`` on a clean clone at commit 1d7a3d7, under ``taskset -c 0-4`` and
``/usr/bin/time -v`` with an empty HOME, ended in SIGNOFF PASS on both
configurations (34 of 34 rows, 4 of 4 faults) in 77.3 minutes and 317.0 CPU
minutes, with two transistor runs of the search on the machine's other three
cores. The trim bench took 102.2 CPU minutes against 76.2 at commit
f23c7e0. On sample 1 it ran 347 cycles in 209 s against 317 cycles in
135 s, so each cycle of the slice costs about 37 % more with the well
switches' fifth level (18 more devices an amplifier) and the test switch's
calibration path. The larger deck also draws other mismatch values for the
same seeds, so the untrimmed offsets of the 30 samples spread from
-22.19 mV to +20.31 mV against -17.44 mV to +18.69 mV before, and the scan
took more cycles. The access rose by 54 ps at tt and 112 ps at ss. Of that,
clk to rclk rose from 0.36 ns to 0.42 ns at tt, because the routed sequencer
now buffers the trim inputs and gates the read clock with trim_done, and the
calibration switches add a junction to every data line (the model bench's
line capacitance rose from 27.7 fF to 28.3 fF at tt).

Sequencer without the search failed the flow
--------------------------------------------

The first flow of the sequencer with POWER_UP_SEARCH=0 stopped at synthesis,
because the constraints defined the search's generated clock on
``search_gate/GCLK``, which synthesis had removed with the search. The
generated clock and its false hold path are now set only where that pin
exists. The next run stopped in the timing script: OpenSTA warned that two
antenna diodes named in the wire loads were missing from the final netlist,
which leaves them out, and the flow script treats every warning as a failure.
The flow now places no antenna diodes (``SKIP_ANTENNA_REPAIR``), because the
sequencer is routed only for its timing and wire loads and is not drawn into
the macro. Both builds then routed with no violation and positive slack.

Kit cells extracted raised the supply current
---------------------------------------------

The kit's SPICE netlists of the sky130_fd_sc_hd cells carry no junction
areas and none of a cell's own wiring, so the sequencer's clock buffers,
latches, clock gates and hold buffers switched less capacitance in the
benches than they will on silicon. Every bench now takes each kit cell as
Magic extracts it from the kit's layout (capacitance only), the command
benches through their cell lists, and ``benches/kit_cells.py`` stops the
build when a cell that a netlist or bench uses has no such entry.

With the cells extracted, the power bench at tt gave 121.63 uA on the
sequencer of commit abc1da5, against 106.35 uA with the kit's SPICE
(``signoff sim`` of the power bench at tt, each). A copy of the power deck
with a 0 V source on the supply of every block and of every sequencer cell
put 41.4 uA in the sequencer: 8.2 uA in its clock tree of three clkbuf_2
and a dummy load that the tree synthesis added, 14.3 uA in the 11 input
latches, 3.4 uA in the two clock gates, 1.2 uA in the mode register, which
the build without the search keeps although trim_done follows rst_n there,
7.2 uA in the hold buffers of the switching inputs and 4.1 uA in the input
buffers behind them. The rest of the macro drew the same as before: the
sense timer 20.9 uA, the bitline precharge 20.6 uA, the column mux 13.4 uA,
the row decoder 12.2 uA and sense_columns 8.3 uA.

Each change below was routed without the search and run through the power
bench at tt (``signoff sim``).

.. list-table::
   :header-rows: 1

   * - Sequencer
     - Supply current at tt (uA)
   * - as at commit abc1da5
     - 121.63
   * - no dummy load, no mode register without the search
     - 118.73
   * - the same, with a clock tree of clkbuf_4
     - 120.58
   * - the same, with one clkbuf_4 from the RTL driving every clock pin and no tree
     - 118.00
   * - one clkbuf_4 and no tree, ports left unbuffered
     - 114.95
   * - one clkbuf_4 and no tree, hold buffers from clkdlybuf4s50_1 (dlygate4sd2_1 and 4sd3_1 not used)
     - 119.83
   * - one clkbuf_4 and no tree, ports unbuffered, clkdlybuf4s50_1 hold buffers
     - 116.47

The sequencer now has one clkbuf_4 (``clock_buffer``) on clk in its RTL,
which drives the 11 latches and the clock gates. The flow builds a clock
tree only for the search's gated clock, with no dummy load, and leaves the
ports unbuffered, because each input already passes a hold buffer that
isolates the pin. The build without the search ties trim_done to rst_n, so
its mode register drops out. A routing that took the hold buffers from
buf_2 alone needed 81 of them and was not simulated. The second pattern of
the power_write_read bench, a write and a read of the same word in turn with
every clocked input launched by a kit dfrtp_1 host register, gave 114.10 uA
on the sequencer of commit abc1da5 with the cells extracted (``signoff
sim`` at tt). In the CI run at commit bf24bec, with the chosen sequencer,
the power bench gave 114.95 uA and power_write_read 108.50 uA, the read
2.204 ns at tt and 3.297 ns at ss, and the model lay within 2.1 % of the
transistor read at every corner.

power_write_read takes the power bench's bypass and a truncation tolerance
of 14. Its deck from that CI run, run again in ngspice with neither (bypass
off, trtol 7), gave 108.35 uA against 108.50 uA, a move of 0.16 uA against
the tenth of its 11.5 uA margin, and took 244 s of user time.

CI run with the kit cells extracted
-----------------------------------

``.ci/run`` on a clean clone at commit bf24bec, under ``taskset -c 0-5`` and
``/usr/bin/time -v`` with an empty HOME, ended in SIGNOFF PASS on both
configurations (35 of 35 rows, 4 of 4 faults) in 94.6 minutes and 439.7 CPU
minutes, while ``make model-sweep`` and ``make model-search`` ran on the
other two cores for its first hour. The table gives each bench's time, as
the sum over its runs of the time from the run's deck to its last log. Six
runs shared six cores, so these times are close to CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time (min)
   * - trim
     - 30 samples
     - 151.1
   * - march
     - 5 corners
     - 127.5
   * - trimrange
     - 5 corners
     - 27.8
   * - cell
     - 180
     - 22.0
   * - model
     - 5 corners
     - 21.2
   * - read
     - 6
     - 20.4
   * - disturb
     - 5 corners
     - 10.6
   * - testmode
     - 5 corners
     - 10.5
   * - power
     - 1
     - 4.3
   * - bitline
     - 1
     - 3.5
   * - power_write_read
     - 1
     - 3.1
   * - standby
     - 1
     - 2.9
   * - flow, wellcurrent, seqbench, seqreset
     - 4
     - 1.9

The rise from the 317.0 CPU minutes of commit 1d7a3d7 comes mostly from
the machine. With two samples of each side by side on an otherwise idle
machine, the trim's sample 1 took 293.2 CPU seconds with the kit's SPICE in
the slice and 312.4 s with the kit cells extracted, against 209 s for the
same deck and cycles in the 1d7a3d7 run. The power bench on the sequencer
of commit abc1da5, two runs side by side, took 280 s with the kit's SPICE
and 335 s with the kit cells extracted, so the extracted cells cost about
6 % on the slice and 19 % on a whole-macro deck. The power deck of the CI
run, on the new sequencer with 18 fewer kit cells and five other runs on
the machine, reported 259 s of elapsed time.
