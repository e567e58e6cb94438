Design review
=============

The plan of midcol was reviewed before any design work by reviewers who had
no part in it, working from the requirements and the plan alone. A second
round of cases, found by reading the plan and the specification, followed
once the first cut was built. Each finding below was worked through with the
kit's models, and the table names the row, bench or run that now covers it.
Severity is *serious* where the failing case misses a row of the
specification, and *minor* where it only costs time or clarity.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At the crowbar the rising follower can only source its bias current,
       so the transfer starts with a slew; with a 30 uA follower and a 14 ns
       amplifier the output settled 215 to 239 ns into the 200 ns slot.
     - serious
     - Followers at 100 uA while selected (midcol_dds), amplifier
       closed-loop time constant under 11 ns at slow_cold (5.6 ns measured
       by the chargeamp_step bench). The crowbar now closes at clock 10
       (see S1), and the transfer still settles inside the slot.
     - Row ``settling`` (bench settle, slow_cold); rows ``gain`` and ``inl``
       (bench read) at slow_cold.
   * - R2
     - A bench that starts from a supply ramp read an unreset pixel on its
       first line, and the CMFB had no refresh before the first slot.
     - serious
     - After rst_n the sequencer holds amp_rst with the CMFB refreshed
       every 200 ns for 2 us and resets the row once. The row is also selected
       around that reset, so the first line finds its column at the reset
       level (doc/notes/seq_first_line_column.md). Chain benches measure
       only lines after the start.
     - Row ``fpn`` at every corner; the sequencer testbench (``make seq``)
       checks the start pattern.
   * - R3
     - An NMOS soft reset left the pixel at 1.5 to 1.65 V at slow_cold, the
       saturated column under the load's compliance, and a signal-dependent
       reset level.
     - serious
     - Hard reset through a pfet_g5v0d10v5 to VDDA, select as a PMOS on the
       native follower's drain, follower 7.2/0.9 um, vclamp 1.1 V.
     - Rows ``gain`` and ``inl`` at every corner; the headroom run of
       benches/blocks/column.sp at slow_cold and fast_hot (recorded in
       doc/notes/column_settling.md, outside CI).
   * - R4
     - Near 1.5 V neither half of a transmission gate conducts at
       slow_cold, so the amplifier's reset switch either settles too slowly
       or injects too much charge.
     - serious
     - The amplifier's reference sits at 6/13 of VDDA, where the NMOS reset
       and reference switches (10/0.5 um) measure 670 Ohm at slow_cold, with
       half-size dummies. The CMFB switches are smaller because they charge
       only 0.4 pF (doc/notes/cmfb_switch_charge.md).
     - Rows ``fpn`` and ``settling``; the reset-phase loop margin (86 to 88
       degrees) recorded once by the chargeamp_step bench, outside the rows.
   * - R5
     - The next slot's reset begins right after the sample, so a value taken
       at 200 ns as final can never fail.
     - serious
     - The sequencer has a hold input that freezes it at any clock. The
       settle bench takes its final value from a second read of the same
       column with both the reset and the transfer held (see S1).
     - Row ``settling``; the hold cases of the sequencer testbench.
   * - R6
     - Run times were underestimated, and the serial sum of CI was about 45
       minutes.
     - minor
     - Every chain bench was timed at typ before it joined CI, runs stop
       after their last measured slot, and ngspice keeps its default
       truncation tolerance with XSPICE devices present (``set
       xtrtol=7``).
     - CI wall time, recorded in README.md.
   * - R7
     - The slot and line tables disagreed, and the level-shifter count was
       wrong.
     - minor
     - 20-clock slots with the non-overlap inside them, sixteen slots from
       2.6 to 5.8 us, and 42 level shifters.
     - The sequencer testbench compares every output with the tables at
       every clock.
   * - R8
     - In the transfer phase the amplifier's inputs and the CMFB gate are
       held only by capacitors, so .op puts them at gmin levels and the AC
       and noise benches read a loop with no gain.
     - serious
     - The loop and noise benches settle the reset phase first, hold the
       floating nodes through 1 GOhm or more, and check the operating point
       before a figure counts. The loop bench reports a failing margin, and
       the noise bench exits with an error, when it is off.
     - Rows ``phase_margin``, ``cm_phase_margin`` and ``read_noise``; the
       transient step of the chargeamp_step bench.
   * - R9
     - A pixel under constant light keeps discharging through the reset
       sample, so the gain read against the photocurrent was about 0.83.
     - serious
     - Benches switch the light off, with 5 ns edges, from each rst to the
       end of SHR, and refer gain and nonlinearity to the pixel-node
       difference at the two sampling instants.
     - Rows ``gain``, ``inl`` and ``function`` (bench read).
   * - R10
     - SHR closed on the edge that deselected the row, so skew between them
       moved C_R by about 2.3 mV a nanosecond.
     - serious
     - SHR opens one clock before sel, ld_en and clamp switch.
     - Row ``fpn``; the sequencer testbench checks that SHR opens exactly
       one clock before sel.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Error left at the amplifier's inputs when amp_rst falls is frozen
       and reaches the output divided by the feedback factor. A settle bench
       that only stretches the transfer keeps that error in its final value,
       so it passes an output that is over 1 mV wrong. After a full-scale
       column the bus must also slew back, so the error depends on the
       neighbour.
     - serious
     - The case held. With the reset released at clock 6, a full-scale
       column after a dark one stayed 2.4 mV from its final value at
       slow_cold, because the bus difference was still creeping when the
       reset opened (doc/notes/seq_reset_release.md). The sequencer now
       releases amp_rst at clock 9 and closes the crowbar at clock 10. hold
       freezes any clock, and the settle bench takes its final values from
       the next line, read with the reset held 300 ns and the transfer held
       1 us, after a dark and after a full-scale column.
     - Row ``settling`` (settle bench, slow_cold), which takes the worse of
       the two columns; the sequencer testbench holds once in the reset and
       once in the transfer.

Third round
-----------

A reviewer read the landed first cut against the specification, hunting
faults in ordinary operation, at the limits, and in what the benches
measure. Two of its cases were run on the schematic: the photodiode's
leakage against temperature and an overexposed column beside dark ones.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The photodiode leaks about 14 pA at 85 C, 0.86 V/ms on its 16 fF
       node, so a pixel that integrates for the whole 3.07 ms frame is
       full in the dark. No chain bench saw it, because each samples its
       pixel a few microseconds after a reset.
     - serious
     - The sequencer fires a shutter strobe a set number of lines (shutter_lines)
       ahead of the read row, on the clocks of the read row's own reset, so
       the integration time can be far below a frame. The leak bench gives
       the longest integration that keeps the dark drop within 0.2 V at each
       corner, from that corner's own leakage and capacitance, and the
       read_hot bench reads the ramp on top of that drop.
     - Project rows ``dark_integration`` (leak bench, every corner) and
       ``hot_function``, ``hot_gain``, ``hot_inl`` (read_hot bench, fast_hot
       at 3.6 V and 3.0 V); the shutter cases of the sequencer testbench.
   * - R12
     - A fully discharged pixel put hold_s at -0.74 V at slow_cold after
       bpgnd, forward-biasing the switch junctions on it.
     - serious
     - midcol_clip holds every column above vclamp plus 0.11 to 0.12 V
       through an NMOS follower whose gate comes from a replica on vclamp, so
       every hold node stays above ground after bpgnd.
     - Project rows ``bright_min_hold`` and ``bright_dark_shift`` (bright
       bench, slow_cold and fast_hot at 3.0 V) in CI.
   * - R13
     - The fpn, inl and settling rows were judged only on the schematic,
       and the core's own configuration had no row.
     - serious
     - layout/midcol_colproc.tcl draws the core, and signoff/midcol.toml
       lists it with its layout, so every chain bench simulates the
       extraction, and the estimated wire loads are gone.
       signoff/colproc.toml holds the core's DRC, LVS and its own row. The
       extraction made CI too slow until the bench clock became a sine
       (doc/notes/chain_clock_timestep.md).
     - Row ``dark_offset`` of signoff/colproc.toml at every corner; rows
       ``fpn``, ``function``, ``gain``, ``inl``, ``settling`` and ``power``
       on the extracted core in CI.
   * - R14
     - The idle columns on the bus had no followers, so their trickle
       current pumped each idle follower source to VDDA.
     - minor
     - The idle-column stand-in in spice/midcol_channel.spice now holds
       both followers, with their gates at a dark hold level 1.8 V below
       VDDA, so each idle source sits one |Vgs| above it as in the array.
     - tests/test_idle_columns.py compares every device of the stand-in,
       followers included, with midcol_dds.
   * - R15
     - hold and the release of rst_n reach the sequencer's counters
       unsynchronised, so a metastable hold edge can split the line and
       slot counters.
     - minor
     - rst_n is released through two registers and hold passes two more,
       and the slot and its step are read from one line counter, so they
       cannot disagree (doc/notes/seq_synchronisers.md).
     - The sequencer testbench steps both hold edges through the clock
       period in 0.25 ns steps and toggles hold at seeded random times
       (row ``sequencer_bench``); the reset test (row
       ``sequencer_reset``) counts unknown outputs after rst_n.
   * - R16
     - Above about 9.5 nA of photocurrent the reset sample itself falls by
       more than half a volt, so a very bright pixel reads below full
       scale.
     - minor
     - The reset-sample clamp of midcol_clip (see C2) keeps the column within
       about 0.2 V of its reset level during SHR, so a brighter pixel no
       longer reads dark.
     - Project row ``bright_margin`` (bright bench at 10 and 100 times the
       full-scale rate of a two-line integration, in CI). The datasheet's
       Bright light section states the limit without the clamp and the
       light levels that were simulated.
   * - R17
     - CI took 41 minutes, above its 30-minute aim.
     - minor
     - Every row stays at full count. The bench clock became a sine, which
       halved the run time of every chain deck, and the real wall time on a
       clean clone is recorded.
     - CI wall time, recorded in README.md.
   * - R18
     - make seq stops at the Icarus bench and never runs the sequencer
       through d_cosim against the transistors.
     - minor
     - make seq runs both Icarus benches, then the fpn bench at typ through
       d_cosim against the transistors. signoff refuses a chain run whose
       compiled sequencer is missing (doc/notes/cosim_missing_model.md).
     - make seq, which make test runs in CI.

Fourth round
------------

A reviewer read the fixes that R11 to R13 bring (the shutter, the column
clip and the extracted core in every chain bench) and the CI budget, with
hand estimates from the kit's model cards.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A clip has a window of about 0.17 V between the hold bound and the
       full-scale column. A knee set by one threshold moves 0.29 V over the
       corners, and one that tracks VDDA moves 0.6 V from 3.0 to 3.6 V.
     - serious
     - The clip's knee comes from a replica at 1 uA with its source on
       vclamp, so it tracks the hold bound and the process, not the supply.
       It sits 0.11 to 0.12 V above vclamp to clear a 0.1 V dip that the
       crowbar edge puts on a clipped hold node
       (doc/notes/clip_crowbar_dip.md). A pixel a full 1.0 V below its reset
       loses 0.1 mV to it at slow_cold.
     - Project row ``bright_min_hold``; the read rows at slow_cold and the
       read_hot rows at fast_hot with 3.0 V, whose top step is 1.26 V below
       the reset level.
   * - C2
     - A star keeps shining through the reset sample, so the reset sample
       droops and a star two times over full scale at two lines reads below
       full scale.
     - serious
     - During SHR a PMOS follower, auto-zeroed on the column while the row is
       in reset, sources the load current once the column falls about 0.2 V
       below its reset level. It lowers every reset sample by 5 to 9 mV, a
       common dark offset.
     - Project row ``bright_margin`` (bright bench, slow_cold and fast_hot at
       3.0 V).
   * - C3
     - CI cannot reach 30 minutes with every row at full count.
     - minor
     - Every row stays in CI at full count, the chain decks run on a sine
       bench clock, and the real wall time is recorded.
     - CI wall time, recorded in README.md.
   * - C4
     - The shutter reset kicks the column by 10 to 20 fC when it fires
       within about 0.3 us of the closing of SHS or SHR.
     - minor
     - The shutter strobe fires on clocks 121 to 151 of the line, with the
       read row's reset, about 0.97 us before SHR closes and after SHS has
       closed.
     - The sequencer testbench checks that the strobe lies inside rst and at
       least 30 clocks from each sample's closing; the read and fpn benches
       carry a waiting row reset by the real strobe.
   * - C5
     - The dark budget used typical capacitance, while at ff the node is
       about 13.6 fF with the same leakage.
     - minor
     - The leak bench takes each corner's own leakage and node capacitance,
       with gmin at 1e-18, and gives 40 lines at fast_hot (the net leakage
       includes the reset device's own off current).
     - Project row ``dark_integration`` at every corner.

Review of the first release
---------------------------

The released channel was read as netlists, layout and waveforms and rerun at
conditions that CI did not use. Each finding names the run that now covers
it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At ss, 3.0 V and 85 C the read after a dark column was 0.73 mV below
       its held twin at the sampling edge and left the 1 mV band until
       262 ns, with only the core drawn.
     - serious
     - The dark neighbour's bus level kicks the amplifier's common mode in
       reset, and part of it stays as a difference on the bus at the
       release; most of the error does not decay within the reset. Six
       changes in thirteen runs (CMFB sharing later, reset released later,
       faster and decoupled follower bias, vref ideal and decoupled) moved
       it by at most a sixth on the drawn channel, so the sequencer and the
       circuit keep their timing and sizes. With the pixel, load, clip and
       shifter drawn the read settles in about 190 ns at that crossing, but
       the error is not halved; a run with Gear integration moved it by
       0.004 mV, so it is not numerical
       (doc/notes/settle_hot_dark_neighbour.md).
     - Project rows ``settling_after_dark_hot`` (settle bench at slow_cold
       with 85 C, at most 200 ns) and ``dark_neighbour_error_hot`` (the
       error at the sampling edge, at most 0.36 mV, half of 0.73 mV, unmet
       and in signoff/pending), beside the specification's ``settling`` row
       at slow_cold.
   * - V2
     - The model's offset left out the chain's dark level of about -5 to
       -15 mV.
     - minor
     - The model bench reads one dark column through the chain with the fpn
       bench's own deck at the same corner and takes its offset from it
       (doc/notes/model_dark_level.md). A block run with its own control
       timing was tried first and missed by up to 30 mV.
     - Project row ``model_dark`` (model bench, every corner, at most 1 mV).
   * - V3
     - model/model_bench.py solved its own linear systems.
     - minor
     - The cubic fits use numpy's least squares; .ci/run installs numpy.
     - The model bench's unit tests with known answers
       (tests/test_model_bench.py), run by ``make unit``.

Review of the modes
-------------------

The plan for the drawn channel, the CI budget, column binning and the slope
converter was read against the specification. The findings on the modes
stand open until the mode is built; each names the test that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A summed binned output needs each side to swing 1.05 V at slow_cold,
       past the amplifier's 0.7 V low limit.
     - serious
     - Binning averages each pair on its hold capacitors and keeps C_f.
     - Open until column binning is built: the binned read bench's gain and
       INL at every corner, with a pair at full scale.
   * - M2
     - With C_f halved the binned noise budget reached at least 328 uV.
     - serious
     - With the pair averaged and C_f kept, about 240 uV referred to the
       mean, with the bin switches' kT/C as a sampled term.
     - Open until column binning is built: the noise estimate in binned
       mode.
   * - M3
     - A ramp coupled into node a of the converter moves it away from node
       b, so no column above about 20 mV flips.
     - serious
     - The rising ramp is coupled into node b after a step down by the
       pedestal, with the dummy capacitor on node a.
     - Open until the slope converter is built: the converter read bench
       with a mid-scale column.
   * - M4
     - A column that never flips counts 4096 clocks, which a 12-bit code
       reads as 0.
     - serious
     - The count window ends one clock before the ramp, so a row saturates
       at 4095 and two rows at 8190.
     - Open until the slope converter is built: the counter's bench with two
       saturated rows, and a column past full scale in the converter read
       bench.
   * - M5
     - The plan's CI budget was exceeded before any mode was added.
     - minor
     - Every specification row stays at full count; each chain bench was
       profiled before it changed (doc/notes/ci_profile.md); the chain
       decks take a digital clock (doc/notes/chain_clock_digital.md); the
       C_f fault is aimed at a short bench; the block configurations run
       beside the channel; .ci/run prints its CPU time.
     - CI's CPU time and wall time, and each bench's core-minutes, in
       README.md.
   * - M6
     - With C_f halved the binned fpn came near 0.95 mV.
     - minor
     - With C_f kept, the normal terms plus the bin switches' injection
       mismatch, about 0.45 mV.
     - Open until column binning is built: the binned fpn row at typ, 40
       samples.
   * - M7
     - The shutter is counted in lines, and a converter line is 7.7 times
       longer, so 33 lines at fast_hot become a 1.3 V dark drop.
     - minor
     - The datasheet gives the longest integration in lines for each mode.
     - Open until the slope converter is built: the leak bench's limit
       restated for each line length.
   * - M8
     - Nothing restarts the amplifier after converter mode.
     - minor
     - The first analog line after converter mode is preceded by the 2 us
       start.
     - Open until the slope converter is built: a converter-to-normal
       change in the sequencer bench and in one chain bench.

Departures from the plan
------------------------

* The column load runs 16 uA, not 8 uA. With the 511 unselected rows in
  place the column carries about 8 pF, not 1.5 pF, and 8 uA missed the SHS
  window by 6.6 mV at slow_cold (doc/notes/column_settling.md).
* The CMFB is refreshed once every 20 clocks, in the start as well as in
  the lines, on the same steps as in a column slot. The start-up bench
  shows the common mode settled within 0.3 to 0.9 us of the supply at
  every corner with this cadence, and a faster one only made the chain
  benches slower. The sequencer testbench checks the pattern.
* The chain gain is about 1.06 at typ rather than 1.0, because the hold
  difference is slightly larger than the column difference and the
  follower's gain is 0.97 (doc/notes/colproc_design.md).
* Each DDS follower keeps a 1.25 uA trickle while its column is not
  selected, so its source idles at a defined level
  (doc/notes/dds_follower_idle_source.md).
* The amplifier's reset is released at slot clock 9 and the crowbar closes
  at clock 10, not 6 and 7 (S1).
* The sequencer reaches d_cosim through two output vectors (controls and
  columns), not one, because Icarus under d_cosim hangs on a single 44-bit
  vector (doc/notes/cosim_wide_vector.md).
* rst_n and hold reach the sequencer through two-register synchronisers.
  Every line therefore starts two clocks (20 ns) later after the release
  of rst_n than in the plan, and a hold takes effect two clocks after it
  is sampled.
* The bench clock is a 100 MHz digital oscillator straight into the
  sequencer's logic. A pulse source's corners nearly doubled the run time
  of every chain deck, and a sine on an analog node held the time step
  near 0.85 ns throughout.
* The noise estimate finds its switches by their gate and channel nets, so
  it reads the extraction of every drawn cell, as the chain benches do.
