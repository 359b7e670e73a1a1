Design review
=============

The plan of sram64x4 was reviewed before any design work by reviewers who had
no part in it. They read the specification, the plan and the kit's model
files, and worked each case by arithmetic. Nothing was simulated in the
review. Every finding below was fixed in the plan before the circuits were
drawn up. A second reading of the plan added cases S1 and S2, which were then
run on the circuits.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Latch pairs at 1/0.15 give 21 to 29 mV of pair sigma, so the untrimmed
       offset sigma reaches 12 to 19 mV and fixed seeds of 120 amplifiers
       fall outside the trim range.
     - serious
     - Input pair 4/0.5, latch NMOS and PMOS 2/0.5, weak 1/0.5 tail for a
       first-phase gain near 3. Budget 5 mV sigma, limit 7 mV.
     - trim bench at tt, 30 samples (offset_untrimmed printed)
   * - R2
     - A body-effect slope of 0.25 to 0.30 mV/mV, not 0.167, makes 30 mV taps
       give steps over 6 mV at tt and 8.5 mV at 1.98 V, and the cold range
       falls to 30 mV.
     - serious
     - Step of 5.3 mV at tt from taps re-spaced on runs at tt and ss.
     - trimrange at all five corners, trim at tt
   * - R3
     - The data lines were never precharged, so a read right after a write
       starts from the written data line and returns the last write.
     - serious
     - Precharge and equalizer on every dl/dlb pair, on pre_n, off in test
       mode.
     - read at every corner and bitline at ss, each read right after a write
       of the opposite value at another word; the march
   * - R4
     - Clock gates enabled from registered pins ran one cycle behind, so the
       first write after reset was lost.
     - serious
     - Gate enables come straight from the pins; the other inputs are
       captured in latches transparent while clk is low.
     - seqbench around the model: a write in the first cycle after reset, a
       read right after a write and a write right after a read at the same
       and at different addresses, each checking that rclk or wclk rises
       once, in the cycle of its own address; the planted
       write_gate_we_inverted fault; the march at every corner
   * - R5
     - Write drivers that follow a held level fight the precharge for 10 ns,
       adding 0.1 to 0.2 mA.
     - serious
     - Write drivers and write mux act only while wclk is high.
     - power at tt
   * - R6
     - Registered addresses settle after wl_en at ss, so the previous row
       could pulse.
     - serious
     - Address latches transparent while clk is low.
     - the march at every corner; read prints the peak of an unaddressed
       wordline
   * - R7
     - Current benches started from metastable cells read about 1 mA.
     - serious
     - Every cell starts from a known state (.ic on its low node).
     - power and standby
   * - R8
     - The 256-cycle march would outrun the default run limit of signoff.
     - serious
     - KLU, only q saved, a 1 ns output step, and a run limit set from the
       measured time.
     - the march's measured CPU time in the README
   * - R9
     - The kit's sf and fs sections are the reverse of their labels.
     - minor
     - Corners sf at 1.98 V and 85 C (read stability) and fs at 1.62 V and
       -40 C (write margin).
     - the march at every corner
   * - R10
     - The tapped and the grounded well recovered from an evaluation at
       different rates, so the offset moved with the read rate.
     - minor
     - Each well is fed through a matched 100 kOhm res_high_po.
     - trim prints offset_rate_mv
   * - R11
     - Test mode joined the tester pins to the precharging data lines.
     - minor
     - test_switch follows tm, the read mux and data-line precharge are off in
       test mode.
     - testmode at every corner (test_mode_decisions, test_mode_readback,
       test_mode_tester_current)
   * - S1
     - After a write, the address latches reopen when clk falls while the
       wordline is still on, so an address that changed while clk was high
       writes the old data into the next row.
     - serious
     - The sense timer ends the wordline of a write after a fixed pulse,
       well before clk falls.
     - disturb at every corner (row write_disturb)
   * - S2
     - Trimming at mid-supply common mode raises the body-effect slope, so a
       code chosen there falls short in a read with dl and dlb near vdd.
     - serious
     - Trimming and every offset measurement hold ta_p and ta_n at vdd less
       50 mV, the read's common mode.
     - trim and trimrange

Outcome on the first cut
------------------------

The first transistor-level cut was run against each case. Figures come from
the schematic.

* R1: the untrimmed sigma is 7.82 mV over 30 samples at tt, above the 5 mV
  budget and the 7 mV ceiling, because the latch NMOS pair gets almost no
  first-phase gain. The trimmed offset still meets its limit (worst 5.44 mV).
* R2: the body-effect slope measured 0.15 mV per mV, lower than the review's
  figure, so the taps were spread to 34.1 mV. The range is at least 32.3 mV
  each way and the largest step 6.31 mV over the five corners.
* R7: a development copy of the power bench that first wrote every word
  and then measured the same 24 alternating cycles read 97.33 uA at tt,
  against 97.46 uA from the .ic start.
* S1: the disturb bench finds no error at any corner. A copy of the sense
  timer whose write wordline lasted until wclk fell also passed at tt and ss,
  because wl_en still falls before the address latches move, about 0.3 ns
  after clk falls. The bench has therefore not yet been shown to catch an
  overlap.
* S2: trim and trimrange hold ta_p and ta_n at vdd less 50 mV.

Review of the revision
----------------------

The first cut's margins were read from its own runs and from runs with other
seeds, at four crossings and with more nodes saved, and the plan was revised.
A reviewer with no part in the revision then read the specification, the plan
and the first cut's netlists and worked each case by arithmetic, without
simulating. Cases C1 to C4, C8, C9 and C12 come from the runs, and C5 to C7,
C10 and C11 from the reading.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The scan keeps the first setting that flips the output, so the
       residual lies on one side of zero and reached 5.44 mV against 6 mV.
     - serious
     - After the flip, the offset is measured at the flipping setting and at
       the one below it, and the smaller magnitude is kept.
     - trim at tt, 30 samples (offset_trimmed); pytest of the choice with
       unequal offsets in both orders
   * - C2
     - Wider taps cannot buy range at ss without bringing the hot step close
       to 8 mV.
     - serious
     - The tap spacing stays as in the first cut.
     - trimrange at every corner and at the crossings
   * - C3
     - A latch at balance decides by its own noise, so one decision a point
       can stop the scan a setting early or late on silicon.
     - serious
     - The procedure takes an odd number of decisions a point and keeps the
       majority (``--votes``). The benches take one, because the transient
       is noiseless.
     - pytest with seeded noisy latches whose true flips are known
   * - C4
     - No bench read the same value twice, although the losing amplifier
       output dips onto the output latch in every read.
     - minor
     - The read bench reads words twice with a write of the opposite value
       between, so every q is held at 0 and at 1.
     - read at every corner (q_glitch)
   * - C5
     - The suggested NAND SR latch behind inverters would clear q whenever
       sae is low.
     - minor
     - No change to the output latch was needed. A NOR latch is the form to
       use if it must change.
     - read at every corner (q_glitch) and the march
   * - C6
     - A longer trim string slows the tapped well, which would raise the
       offset's dependence on the read rate.
     - serious
     - Each tap carries 1 pF, so a tapped well recovers through its own
       feed like a grounded one, and the warm-up covers five well time
       constants. The standby bench prints its breakdown.
     - trim at tt (offset_rate), standby at ff
   * - C7
     - Thirty samples of flips cannot show the yield of 256 cells.
     - serious
     - The cell bench gates on the read static noise margin and the write
       margin (mean at least four sigma), on a floor for every sample, and
       on no flip and no failed write.
     - cell at every corner, 30 samples
   * - C8
     - Writes pulled the amplifier inputs to ground and left the wells apart
       at the next read.
     - minor
     - Writes drive their own data lines, the read mux opens only while rclk
       is high, and each well holds 600 fF.
     - read at every corner (well_skew)
   * - C9
     - At 1.62 V the read is slower at 85 C than at -40 C.
     - minor
     - The read at ss and 85 C is a row (access_time_ss_hot).
     - read at ss and 85 C
   * - C10
     - A replica load at ten times its length may leave the slow access
       under 6 ns.
     - minor
     - The fault puts the slip on all three replica loads.
     - the fault on access_time and on model_access_time
   * - C11
     - The CPU budget had no margin, and the march slowed by half beside
       other runs.
     - minor
     - The march keeps its 45-minute limit and stays on the trapezoidal
       rule. The CI time is taken from a fully loaded run and must stay
       under 50 minutes.
     - the wall time of ``make test`` in the README
   * - C12
     - Clock nets ring in the transient with the trapezoidal rule.
     - minor
     - Every whole-macro bench but the march integrates with gear.
     - read at tt with both methods and a 0.02 ns step (design notes)

Outcome of the revision
-----------------------

Each case was run on the revised circuits. Unless a bullet says otherwise,
figures come from ``make test`` on a clean clone at commit ce3fa0b, with
sense_columns extracted from its layout (capacitance only), the sequencer as
Yosys mapped it, and every other block as its schematic. The bullets for C8
to C11 give the later run of ``make test`` through ``.ci/run`` on a clean
clone at commit 52458b2, with an empty HOME, in which the benches of the
whole macro simulated the routed sequencer (clock tree of clkbuf_2) with its
wire loads, the output latch took the amplifier outputs through equal
inverters, and the march, read, testmode, disturb, sense-slice and model
path decks took the simulator's bypass. That run ended in SIGNOFF PASS.

* C1: the trimmed offset spreads from -2.50 to +2.63 mV over 30 samples of
  four amplifiers at tt, against 6 mV and the target of about 3.5 mV. The
  pytest cases of the choice pass with unequal neighbour offsets in both
  orders.
* C2: the taps were kept. The range is at least 33.06 mV each way at the
  five corners and 32.2 mV at the sf crossing with 1.62 V and -40 C (Crossings,
  With sense_columns extracted). The largest step is 6.0 mV at ff, 2 mV under
  its limit, and 6.00 mV at the crossings.
* C3: pytest runs seeded noisy latches whose true flips are known, and a
  missing or garbled decision, which fails. The benches take one decision a
  point.
* C4, C5: the read bench holds every q through a read at 0 and at 1. The
  largest excursion is 0.014 % of vdd (ff), against 10 %, so the output
  latch was not changed.
* C6: the standby bench prints its breakdown. At ff the string draws
  2.48 uA, the array 0.96 uA and the periphery 4.98 uA, 8.42 uA in all,
  which meets the stretch row (Design notes, Shared taps slowed the wells).
  offset_rate spreads from -0.28 to +0.57 mV against 1 mV. A slower mode of
  the taps, near 600 ns, adds up to 0.375 mV at full code after the clock
  starts; it is carried as margin and the trim procedure asks for 3 us of
  sae before the first decision (Design notes, Shared taps drifted after the
  clock started).
* C7: read static noise margin sigma/mean 0.046 to 0.059 with every sample
  at least 285.7 mV, write margin sigma/mean 0.050 to 0.110, and no flip or
  failed write in 30 samples at each corner (cell bench, schematic). The sf
  crossing at 1.62 V and -40 C first stopped the bench and is now the row
  cell_write_margin_sf_cold, at 0.060.
* C8: in the 52458b2 run, well_skew is at most 6.04 mV (ff) at the five
  corners (4.60 mV tt, 3.14 mV ss, 4.99 mV sf, 4.04 mV fs), against 7 mV.
  The c2e4e31 run, with the clkbuf_8 tree and no bypass, gave 5.91 mV at ff.
  The ce3fa0b run gave 5.90 mV at ff and the fs crossing with 1.98 V and
  85 C gave 6.23 mV (Crossings, With sense_columns extracted). The extracted
  input wiring raised it from 4.6 mV at ff on the schematic (Design notes,
  Input wiring coupled the wells).
* C9: in the 52458b2 run, access_time_ss_hot is 3.235 ns, against 3.076 ns
  at ss and -40 C. The ce3fa0b run, on the mapped sequencer, gave 2.927 ns
  and 2.751 ns.
* C10: in the 52458b2 run, the planted replica_load_long, with the slip on
  all three loads, failed access_time at 8.874 ns at ss from the read, and
  model_access_time at 8.817 ns at ss from the model, whose own transistor
  read gave 8.874 ns. Unfaulted, the same run gave 3.076 ns from the read
  and 3.035 ns from the model at ss (Design notes, Replica loads typed ten
  times long).
* C11: in the c2e4e31 run, the march took 30.3 to 36.5 minutes of wall time
  a corner beside the other benches (ss the longest), and the whole
  ``.ci/run`` took 69.2 minutes on 8 cores, with 50.8 minutes in the spec
  stage and 17.4 in the faults stage, against 39.5 minutes in the ce3fa0b
  run, before the model bench and its planted fault were added. With the
  simulator's bypass on the benches where it was checked and the smaller
  clock tree (Design notes, Benches too slow for the CI budget), the 52458b2
  run took 54.6 minutes: 39.4 in the spec stage, where the march took 19.8
  to 22.9 minutes a corner, and 14.2 in the faults stage, which the model
  bench's fault sets at three rounds of five corners on two cores. It is
  still over the 50-minute bound and stands as an open item in
  ``signoff/pending`` (ci_wall_time), with this as its first attempt.
* C12: at tt the read gave 1.784 ns with the trapezoidal rule and 1.726 ns
  with gear, against 1.709 ns and 1.716 ns at a 0.02 ns step (schematic,
  before sense_columns was drawn; Design notes, Clock nets rang with the
  trapezoidal rule). Every whole-macro bench but the march uses gear.
* R11: test mode gives no wrong decision and no read-back error at any
  corner, and the tester's current into ta_p is at most 0.47 uA, against
  2 uA.

Findings of the model and the flow
----------------------------------

The model bench and the sequencer's flow brought two more faults to light,
each shown by a run. The table keeps them beside the cases above.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The output latch loaded out and outb by the value that q held, so
       splits under 15 mV to 20 mV at tt were decided toward the held q. The
       trim reads its decisions through q and could stop three settings late.
     - serious
     - Two equal inverters on each amplifier output ahead of the latch, and
       the output latch as the amplifiers' load in the trim benches.
     - path run at tt with q held both ways, splits of +-2 mV (design notes);
       trim and trimrange with the latch as load
   * - M2
     - The routed sequencer puts two clkbuf_8 stages ahead of each clock gate,
       1.14 ns from clk to rclk with the slow Liberty against 0.5 ns in the
       budget, and the transistor benches simulated the netlist without them.
     - minor
     - Every transistor bench simulates the routed netlist with its wire loads.
     - read at every corner (access_time, access_time_ss_hot)

Both fixes were in the c2e4e31 run of ``make test`` and again in the
52458b2 run named above, and both ended in SIGNOFF PASS. The figures below are
from the 52458b2 run.

* M1: with the buffered output latch as the amplifiers' load, the trim kept
  every trimmed offset between -2.57 mV and +2.55 mV over 30 samples of four
  amplifiers at tt, and the trim range was at least 33.0 mV each way with a
  largest step of 6.0 mV (ff) at the five corners. The read held every q
  within 0.052 % of vdd (ff). The buffers add 35 ps to the access at tt
  (Design notes, Decisions near balance followed the held q).
* M2: on the routed sequencer the read gave 2.066 ns at tt, 3.076 ns at ss,
  1.609 ns at ff, 1.823 ns at sf and 2.534 ns at fs, and 3.235 ns at ss and
  85 C, against 6 ns. The model bench's path runs put rclk 0.36 ns after clk
  at tt and 0.58 ns at ss. The flow's slacks were 0.884 ns setup and
  0.484 ns hold with the slow Liberty, and 1.617 ns setup and 0.177 ns hold
  with the fast one, with no routing violation.

Review of the plan beyond the specification
-------------------------------------------

A reviewer with no part in the plan's section on work beyond the
specification read it against the specification and the design as built.
Finding D5 is the one that the CI budget covers. D1 to D4 concern the
power-up trim search.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - At tt, with three or four amplifiers still searching, a search that
       swept the 14 half-way voltages at 5 cycles a step moved every
       searching well by 34 mV a step from a half-way node with no
       reservoir, against the taps' slow mode near 600 ns. The wells lag, so
       the flip is seen late and the farther setting is kept.
     - serious
     - Each amplifier runs its own successive approximation in four probes.
       Each change is followed by a settle count taken from simulation at tt
       and ss, every well within 2 mV at the first decision, and three
       decisions.
     - ``make settle`` at tt, ss and ff (95 cycles at most, against 150);
       trim_search_settle in ``make trimsearch``
   * - D2
     - With trim_done rising a cycle after rst_n and ce blocked until then,
       a write in the first cycle after reset in static mode is lost, which
       brings back the first-write failure of R4. The reset test, holding
       every input unknown, saw the new outputs unknown.
     - serious
     - In static mode trim_done follows rst_n and ce is blocked only while a
       search runs. The reset test samples trim_done, trim_q, half and cal,
       and holds trim[15:0] at a code, because the wells follow the static
       code through reset.
     - seqbench, write in the first cycle after a static reset; seqreset
   * - D3
     - trim_auto falling mid-search stopped the gated clock with trim_done
       low, so ce was ignored for good. trim_auto rising after a static
       reset switched the wells to registers never loaded. trim_en falling
       mid-search let later probes decide on the raw offset. test_en during
       a search put the tester pins on the inputs.
     - serious
     - A mode register takes trim_auto and trim_en at the first edge after
       rst_n rises, and later changes act at the next reset. trim_en falling
       ends the search with codes 0 and trim_done. The tester switch stays
       off while a search runs.
     - seqbench cases for trim_auto, trim_en, test_en and ce during and after
       a search, and rst_n in the middle of one
   * - D4
     - Deciding with the data lines floating from vdd, or held at vdd, nulls
       another offset than the row measures at the tester's vdd - 50 mV.
     - serious
     - Measured first on the trim bench's 30 samples at tt: the offset at vdd
       differs from that at vdd - 50 mV by up to 4.0 mV near the trimmed
       setting, with either sign, which takes the residual budget to 7.5 mV.
       The decision point was moved: calibration cycles hold both inputs at
       a level 50 mV below vdd from an on-chip divider, through the test
       switch, with the read mux and the data-line precharge off.
     - ``make trim-common-mode`` (Design notes, Offset at the search's common
       mode); trim_search_residual in ``make trimsearch``
   * - D5
     - On two cores CI has 240 CPU minutes in its 120 minutes, while one run
       took 346. The first budget cut the trim through a tolerance and a
       warm-up that had already moved its figures, the planted faults reran
       five-corner benches, and the search's later cells were left out.
     - serious
     - The trim's cut comes from its procedure. Every speed setting is
       checked on each affected row's own corners and samples, and is left
       out where a figure moves by more than a tenth of its margin. The
       faults aim at one-corner benches and at a model bench whose transistor
       read holds only the timed reads. The two-core figure comes from a run.
     - ``.ci/run`` under ``taskset -c 0,1`` and ``/usr/bin/time -v`` (README);
       the design notes' speed tables

Outcome: ``.ci/run`` on a clean clone at commit f82c08d, under ``taskset -c
0,1`` and ``/usr/bin/time -v`` with an empty HOME, took 133.9 minutes of wall
time and 255.4 CPU minutes, against 346 CPU minutes at commit 52458b2, and
both configurations ended in SIGNOFF PASS. Every locked row kept its corners
and samples. The trim's cut moved no trimmed or rate figure, and the other
settings moved none by more than a tenth of its margin. The run is still over
the 225 CPU minutes and the 105 minutes on two cores, so the case stays open
as ci_wall_time in ``signoff/pending`` (Design notes, CPU of one CI run).

A third attempt let the read, testmode and bitline decks, the model bench's
transistor read and the standby deck grow their step, and continued the
model bench's offset rounds in one transient. ``.ci/run`` at commit f23c7e0,
run the same way with nothing else simulating on the machine, took 131.3
minutes and 251.3 CPU minutes, with SIGNOFF PASS on both configurations. The
case stays open after three recorded attempts, with these as its best
figures (Design notes, Third cut of the CI time).

The search's cells did not fit the budget that D5 set for them. With the
search in the routed sequencer, a read of the whole macro at tt took 206 s
of analysis against 80 s and twice the memory, and the search on the sense
path takes about two CPU hours a sample against 15 CPU minutes. The
whole-macro benches therefore simulate the sequencer built without the
search, the search's transistor bench runs outside CI, and both stay open
in ``signoff/pending`` (Design notes, Search cells in the whole-macro
benches, and Search on transistors).

Faults found in the built macro
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - With the kit's cells extracted, the macro drew 121.6 uA at tt.
     - serious
     - Kit cells extracted in every bench. The sequencer has one clock
       buffer, and no tree, dummy load, mode register or port buffers.
     - power and power_write_read at tt
