=========
Crossings
=========

The locked corners pair slow transistors with low supply and cold, and fast
transistors with high supply and heat. The crossings below pair them the
other way, and set the passives against the transistors. Each block's
shortest bench runs once at each crossing, outside CI. ff_low_hot is the
specification's fast and hot corner at low supply.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd
     - Temperature
     - res and cap
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ff_cold
     - ff
     - 1.98 V
     - -40 C
     - low
   * - sf_cold
     - sf
     - 1.62 V
     - -40 C
     - typical
   * - fs_hot
     - fs
     - 1.98 V
     - 85 C
     - typical
   * - ff_low_hot
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_low_rc
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_high_rc
     - ff
     - 1.98 V
     - 85 C
     - high

You run them with ``make crossings`` (``JOBS`` sets the parallel runs). It
calls ``signoff sim crossings/sram64x4.toml`` with the read, bitline,
disturb, testmode, cell, trimrange, wellcurrent and standby benches at the
seven crossings, and leaves the figures in ``build/crossings/spec/table.md``
and ``values.csv``. The limits are those of the sign-off configuration.

Figures
-------

Every figure below comes from the schematic. It is from ``make crossings
JOBS=4`` at the commit that recorded the review of the revision, before
sense_columns was drawn, which took 31 minutes of wall time and 122 minutes
of CPU. The cell bench at sf_cold is from a second run after its repair
(``signoff sim crossings/sram64x4.toml cell --corner sf_cold``).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_hot
     - ff_cold
     - sf_cold
     - fs_hot
     - ss_low_rc
     - ff_high_rc
   * - access_time (ns)
     - at most 6
     - 2.736
     - 1.154
     - 2.006
     - 1.639
     - 2.563
     - 1.330
   * - access at 85 C (ns)
     - at most 6
     - 2.736
     - 1.330
     - 2.090
     - 1.639
     - 2.735
     - 1.330
   * - bitline_differential (mV)
     - at least 50
     - 743
     - 858
     - 454
     - 1079
     - 536
     - 1014
   * - q_glitch (% of vdd)
     - at most 10
     - 0.012
     - 0.017
     - 0.015
     - 0.017
     - 0.013
     - 0.020
   * - well_skew (mV)
     - at most 7
     - 3.32
     - 3.70
     - 2.07
     - 5.02
     - 2.51
     - 4.12
   * - write_disturb (errors)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - test_mode_decisions (errors)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - test_mode_readback (errors)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - test_mode_tester_current (uA)
     - at most 2
     - 0.42
     - 0.46
     - 0.40
     - 0.45
     - 0.40
     - 0.46
   * - trim_range_positive (mV)
     - at least 30
     - 33.0
     - 37.8
     - 32.0
     - 38.5
     - 32.6
     - 38.4
   * - trim_range_negative (mV)
     - at most -30
     - -33.1
     - -37.9
     - -32.1
     - -38.6
     - -32.7
     - -38.6
   * - trim_step (mV)
     - at most 8
     - 4.88
     - 5.63
     - 4.81
     - 5.75
     - 4.88
     - 5.75
   * - well_current, largest amplifier (nA)
     - at most 1000
     - 0.29
     - 0.76
     - 0.54
     - 0.71
     - 0.83
     - 1.11
   * - standby_current (uA)
     - at most 10 (stretch)
     - 1.72
     - 2.68
     - 1.93
     - 5.99
     - 2.33
     - 7.79

The access row at 85 C is the read bench at each crossing's process and
supply with the temperature set to 85 C, as the row access_time_ss_hot
runs it. At ss and 1.62 V the read is slower hot (2.736 ns) than cold with
low passives (2.563 ns).

The cell bench ran 30 mismatch samples at each crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Read SNM (mV)
     - Write margin (mV)
     - Read flips
     - Write failures
   * - ss_hot
     - 349 to 409
     - 356 to 514
     - 0
     - 0
   * - ff_cold
     - 374 to 442
     - 680 to 838
     - 0
     - 0
   * - sf_cold, first run
     - 7 of 30 samples stopped
     - 7 of 30 samples stopped
     - 
     - 
   * - sf_cold, after the repair
     - 282 to 345
     - 586 to 732
     - 0
     - 0
   * - fs_hot
     - 418 to 484
     - 438 to 614
     - 0
     - 0
   * - ss_low_rc
     - 366 to 427
     - 380 to 528
     - 0
     - 0
   * - ff_high_rc
     - 325 to 397
     - 648 to 816
     - 0
     - 0

With sense_columns extracted
----------------------------

Once sense_columns was drawn, the benches that run through it were run again
at the six crossings with its extracted layout (capacitance only) and the
other blocks as schematics. The figures below are from ``signoff sim
crossings/sram64x4.toml read trimrange testmode wellcurrent standby`` at the
commit that merged the layout's repair of the input coupling, with eight
runs side by side.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_hot
     - ff_cold
     - sf_cold
     - fs_hot
     - ss_low_rc
     - ff_high_rc
   * - access_time (ns)
     - at most 6
     - 2.927
     - 1.242
     - 2.171
     - 1.753
     - 2.751
     - 1.431
   * - access at 85 C (ns)
     - at most 6
     - 2.927
     - 1.431
     - 2.248
     - 1.753
     - 2.927
     - 1.431
   * - q_glitch (% of vdd)
     - at most 10
     - 0.008
     - 0.012
     - 0.009
     - 0.009
     - 0.009
     - 0.014
   * - well_skew (mV)
     - at most 7
     - 4.14
     - 4.74
     - 2.76
     - 6.23
     - 3.15
     - 5.29
   * - test_mode_decisions (errors)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - test_mode_readback (errors)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - test_mode_tester_current (uA)
     - at most 2
     - 0.44
     - 0.47
     - 0.44
     - 0.46
     - 0.43
     - 0.46
   * - trim_range_positive (mV)
     - at least 30
     - 34.0
     - 38.4
     - 32.2
     - 39.8
     - 33.1
     - 39.5
   * - trim_range_negative (mV)
     - at most -30
     - -34.1
     - -38.4
     - -32.2
     - -40.0
     - -33.2
     - -39.6
   * - trim_step (mV)
     - at most 8
     - 5.13
     - 5.75
     - 4.88
     - 6.00
     - 5.06
     - 5.88
   * - well_current, largest amplifier (nA)
     - at most 1000
     - 0.54
     - 0.28
     - 0.51
     - 0.74
     - 0.52
     - 0.73
   * - standby_current (uA)
     - at most 10 (stretch)
     - 1.72
     - 2.68
     - 1.93
     - 5.99
     - 2.33
     - 7.79

The extracted block slows the read by 0.09 to 0.19 ns, because sae now carries
27.9 fF of wiring against the 8 fF estimate of the schematic. The well skew
rises at every crossing and is largest at
fs_hot, 6.23 mV against 7 mV. The design notes give its cause (Input wiring
coupled the wells). The standby run at ss_low_rc was stopped by the kernel
for lack of memory, with eight whole-macro runs of about 2 to 3.4 GB each side
by side on a 24 GB machine. It was run again alone at commit ce3fa0b, whose
circuits are those above (``signoff sim crossings/sram64x4.toml standby
--corner ss_low_rc``, 1.8 CPU minutes), and gave 2.33 uA, of which the trim
string draws 2.33 uA. The standby figures at every crossing are the
schematic's to the last digit, because sense_columns draws no current with
sae low.

Fast and hot at low supply
--------------------------

ff_low_hot was added after the other six. Every bench of ``make crossings``
ran there once with sense_columns extracted from its layout (capacitance
only), the sequencer as routed with its wire loads, and the other blocks as
schematics, on the circuits of commit 1ab0bf1 (``signoff sim
crossings/sram64x4.toml read bitline disturb testmode cell trimrange
wellcurrent standby --corner ff_low_hot -j 1``, 20.8 minutes of wall time
and 20.7 CPU minutes). Every row was met.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_low_hot
   * - access_time (ns)
     - at most 6
     - 2.110
   * - bitline_differential (mV)
     - at least 50
     - 767
   * - q_glitch (% of vdd)
     - at most 10
     - 0.040
   * - well_skew (mV)
     - at most 7
     - 4.67
   * - write_disturb (errors)
     - 0
     - 0
   * - test_mode_decisions, test_mode_readback (errors)
     - 0
     - 0
   * - test_mode_tester_current (uA)
     - at most 2
     - 0.45
   * - trim_range_positive (mV)
     - at least 30
     - 33.9
   * - trim_range_negative (mV)
     - at most -30
     - -34.1
   * - trim_step (mV)
     - at most 8
     - 5.00
   * - well_current, largest amplifier (nA)
     - at most 1000
     - 0.24
   * - standby_current (uA)
     - at most 10 (stretch)
     - 5.25
   * - cell read SNM (mV), 30 samples
     - at least 100, sigma/mean at most 0.25
     - 294 to 355, 0.058
   * - cell write margin (mV), 30 samples
     - sigma/mean at most 0.25
     - 464 to 622, 0.076
   * - cell read flips, write failures
     - 0
     - 0

The low supply sets the read here, so the access (2.110 ns) lies between
that at ff (1.609 ns) and at fs (2.534 ns) in the CI run of commit 52458b2,
and the trim range (33.9 mV) is close to that at ss (33.06 mV), because the
ratiometric taps scale with vdd. The standby current is 5.25 uA, of which the
trim string draws 2.04 uA and the periphery 2.52 uA.

Failures
--------

The cell bench stopped on 7 of 30 samples at sf_cold. Past the write flip,
some DC points solved from the stored value's nodeset converged on the
cell's unstable balance point (q 0.764 V and qb 0.723 V at a bitline of
0.808 V on sample 4), and the bench took that for a cell that had not
written. The bench now sweeps each side a second time from the written
value's nodeset and requires that value to hold from the flip down. The
design notes give the details. The crossing is kept in the sign-off
configuration as the row cell_write_margin_sf_cold (sf, 1.62 V, -40 C,
30 samples).

No other bench failed or missed a row at a crossing. The smallest trim
range, 32.2 mV at sf_cold on the extracted block, is close to the first cut's
32.1 mV there. The largest well_skew, 6.23 mV at fs_hot on the extracted
block, leaves 0.77 mV to its limit, the smallest margin of any row at the
crossings.
