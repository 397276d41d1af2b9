Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the requirements and the plan. Each
finding below comes with the case that fails, its severity, the fix taken into the design and the bench or run that
covers it. A run named here is one made in this repository; "open" means that the corner or mismatch run that
covers the case has not been made yet, and the case stays on the pending list until it has.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - The bit registers are clocked by ``valid`` and take ``dec`` from the SR latch. If ``valid`` is only a gate
       of the latch outputs, ``dec`` arrives one or two gate delays after the clock, so a bit keeps the previous
       decision (+0.30 V converts to 768 instead of 640).
     - ``strongarm`` delays ``valid`` past the SR latch plus the register's setup at every corner.
     - ``make strongarm-margin`` at tt, ss and ff (no wrong capture); ``levels`` with codes 341 and 682 and
       +0.30 V, met at tt, ss and ff in the CI run of 2026-12-25 (commit d77dcb0: 1.064, 0.849 and 0.724 LSB).
       The ff failure of the run of 2026-12-24 was numerical (note "Whole converter at ff").
   * - DR2
     - high
     - At ss, 1.62 V, -20 C a transmission gate of standard devices has a dead band near 0.85 V, so a level that
       puts one input at 0.83 V is sampled 0.1 V short.
     - The sampler uses lvt devices (NMOS L of at least 0.5 um), sized from an on-resistance sweep at that
       corner, with the PMOS well on ``vdd``.
     - ``make sampler-ron`` at tt, ss and ff; ``levels`` holds a level at +0.55 V (0.875 V on ``inp``).
   * - DR3
     - high
     - A sampler sized only for settling lets its time constant vary with the input, which distorts the
       bin-509 tone by 1.3 to 3.7 mV rms.
     - Spread of (Ron + 100 ohm) x Ct over 0 to 1.2 V at most 3.5 ns at every corner; sampler junctions are
       counted in the 3% top-plate budget.
     - ``make sampler-ron``; the model takes its tracking term from one period of the bin-509 tone on the
       transistors, and ``make sampler-record`` checks the sampler terms on a coherent clocked record (MR4).
   * - DR4
     - high
     - With the PMOS current sources of Gm1 outside the output chopper, their mismatch reaches the input in both
       chopper states and the demodulated DCIA cannot remove it.
     - A second output chopper at the PMOS cascode sources, so every current source of Gm1 is chopped.
     - ``offset`` prints the half-sum and half-difference of the two states' offsets for every sample.
   * - DR5
     - medium
     - The DCIA amplifier's own offset lies outside its demodulation and leaves an alternating input offset of
       Vos/16.
     - The DCIA amplifier is chopped with ``chop``.
     - ``offset`` per-state figures and each sample's DCIA offset (``dcia_offset_mv``); the comparison is in
       CR7.
   * - DR6
     - high
     - A PMOS aux pair driven by a telescopic output has almost no correction range at ss.
     - Aux gm about 5% of Gm1's and an NMOS aux pair at the PMOS chop nodes, with the DCIA output common mode
       set for it.
     - DC sweep of the DCIA output at ss and ff (``make dcia-range``: 0.236 V and 0.293 V of reach, 10.9 mV
       and 10.4 mV of correction at 0.2 V); ``offset`` met at every corner in the CI run of 2026-12-25, with up
       to 8.08 mV of raw offset (sample 6 at ss) corrected to within 1.0 mV.
   * - DR7
     - medium
     - In hold the DCIA amplifier's only feedback is Rz and Cint into a floating node, leaving 16 degrees of
       margin.
     - About 0.5 pF on each DCIA output. The capacitors sit on ``auxp`` and ``auxn``, beyond the output
       chopper, so that a toggle of ``chop`` does not swap the held value (note "DCIA output swapped by its
       chopper just before the null window").
     - ``stability`` with the window open and closed: 66.1, 64.2 and 68.8 degrees in hold at tt, ss and ff
       (CI run of 2026-12-25).
   * - DR8
     - medium
     - One reset for logic and integrators clears the integrators at the start of ``levels`` and voids the start
       from settled values.
     - Separate ``dcia_rst_n``.
     - ``levels`` logs the integrator nodes at the first null window beside the settled values. In the CI run
       of 2026-12-25 they were within 2.7 mV, 8.4 mV and 30.6 mV of the settled values at tt, ss and ff.
   * - DR9
     - medium
     - ``chop_state`` taken from ``chop`` at r0 labels each code with the next chopper state.
     - ``chop_state`` is registered with ``data`` from the state of the conversion that produced it.
     - ``make test`` (Icarus run of ``sar_ctrl`` checks ``chop_state`` against the chopper state while each
       conversion holds its sample), and the ``logic`` bench, which checks it on every conversion around the
       model. No whole-converter transistor run checks it.
   * - DR10
     - medium
     - The loop factor spreads 0.5x to 2.1x over corners and duty cycle, so a = 0.5 at typical overshoots at ff
       and a = 0.2 leaves 0.34 mV at ss.
     - a = 0.33 at typical.
     - ``offset`` at tt, ss and ff in the CI run of 2026-12-25: at most 0.672, 0.828 and 0.578 mV after 32
       conversions, each chopper state's half-difference nulled to within 0.03 mV. The runs at 45% and 55% duty
       are in CR7.
   * - DR11
     - high
     - The plan's CPU time exceeds the CI aim, and a CDAC of repeated unit switches would take hours.
     - One ``dac_switch`` per bit and side; short benches for faults; each bench's CPU time measured in the first
       landing.
     - The CPU times recorded in the README from the CI run of 2026-12-25: at most 4618 s of CPU a bench and
       corner (``offset`` at ss), 62 minutes for the whole of ``.ci/run`` on 8 cores, against the 30-minute
       aim. The tighter solver tolerance that ``offset`` and ``levels`` need (note "Whole converter at ff")
       nearly doubled their time; the aim is not met, and cutting it is open.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 34 20

   * - Case
     - Failing case
     - Answer
     - Covered by
   * - R2.1
     - No bench shows that the real logic runs the null loop: logic that opened the window one cycle late would
       leave the full raw offset, while ``offset`` (bench controls) and ``levels`` (preset integrators) pass.
     - The comparator benches (``offset``, ``recovery``, ``supply`` and the settling run of ``levels``) take
       every control from the ``sar_ctrl`` RTL, run inside ngspice through Icarus. One mismatch sample (tt,
       seed 3) was run twice through ``bench/offset.py``: with the logic as committed, 2.61 mV of raw offset
       settled to 0.14 mV after 32 conversions; with the window moved to f1-r2 in a scratch copy of the RTL it
       stayed at 2.61 mV, which fails the 1.0 mV limit. The model's own loop is not built yet.
     - ``offset``; the model runs ``sar_ctrl`` itself, so its loop moves only in the windows that the logic
       opens, and the ``logic`` bench checks every code and ``chop_state`` around it.
   * - R2.2
     - ``offset`` and ``supply_square`` are judged only on schematics, so wire coupling in the drawn core could
       add offset that no row sees.
     - The drawn core's limits file, when the core is drawn, must carry extracted ``offset`` (1.0 mV, ten
       samples a corner) and ``supply_square`` rows at all three corners.
     - ``offset`` (worst 0.656 mV), ``recovery`` and ``supply_square`` (0 wrong) met on the extracted core at
       tt, ss and ff in the CI run of commit 4acd4a4, with ``core_recovery`` in the drawn core's own
       configuration. Closed.
   * - R2.3
     - A 3 MHz square wave is locked to the 6 MHz clock, so one run tests one phase only, and the null window
       always sees the same edge.
     - ``supply`` steps the edge through a full clock period, finer near the latch edge, in both polarities,
       lets the DCIA settle with the wave present at each phase and sums the wrong decisions.
     - ``supply``: 0 wrong decisions of 320 over 16 edge phases at tt, ss and ff in the CI run of 2026-12-25.

Findings of the review of the first cut
---------------------------------------

The first cut met every transistor row on its schematic. The review of it found ten cases, CR1 to CR10, and
closing them found three more, CR11 to CR13. A converter run from reset found CR14. "Extracted" means the benches
simulated the drawn core (``cmp_core``, Magic extraction with wiring capacitance); "schematic" means they did not.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - CR1
     - high
     - CI used about 456 ngspice CPU-minutes and 62 minutes on 8 cores, before the extracted core, the tighter
       tolerances, the model bench and the faults.
     - Comparator benches at the default tolerance with a 50 ps step cap only after the latch edges that are
       read, ``tran 5n``; ``levels`` starts the converter from the settled comparator bench with ``.ic`` on every
       node and runs four levels a run; ``offset`` integrates with Gear. Each lever has a comparison run in the
       notes "Comparator benches at the default tolerance with a local step cap" and "Gear integration in the
       offset bench". The converter runs of ``levels`` went to reltol = 3e-4 and came back to 1e-4 (note
       "Phase states skipped at ff with reltol = 3e-4").
     - The CI run of 2026-12-25 on commit 4acd4a4: 45.6 minutes on 8 cores, 12.18 GB at the peak, 453
       analysis-minutes in the ngspice logs and 318 CPU-minutes of ``signoff run`` and its children by ``time``.
       With the model, the logic and the flow (CI run of commit 9168dbe): 51.6 minutes, 14.59 GB and 332
       CPU-minutes. On the slower machine (CI run of commit 8a78dc4): 101 minutes, 13.64 GB and 745 CPU-minutes;
       with the recovery bench on the kit's cells (CI run of commit 01c5263): 101 minutes, 14.23 GB and 742,
       and more than 120 minutes on the CI machine for commit 6c7b844, whose benches are the same; with recovery's main run in Icarus timed from the cells and
       ``supply`` on Gear (CI run of commit c40f9df): 104 minutes, 14.14 GB and 770 on a slower day.
       The budget of 240 is not met (notes "CI above its CPU budget with the drawn core" and "CI past its time on
       a slower machine"; pending).
   * - CR2
     - high
     - ``strongarm-margin`` loaded ``dec`` and ``valid`` with one pin each; with the synthesised fan-out the slack
       at the D pin was 0.212 ns at ss.
     - The bench drives every cell that ``dec`` and ``valid`` reach in the synthesised logic plus 30 fF of
       route each, and times at the D pin; ``strongarm`` has two more inverters in the ``valid`` delay
       (note "dec to valid margin with the real fan-out").
     - ``make strongarm-margin`` at tt and at ss and ff with each supply and temperature crossing, nominal and
       mismatch seeds 1 to 3: 36 runs on commit 4acd4a4, no wrong capture, least margin 0.544 ns (ff, 1.98 V,
       -20 C, seed 1), on the schematic of ``strongarm``. The bench also prints the lead of ``dec`` before
       ``valid``, which the flow's constraints take (MR2): 1.541 ns at ss and 0.755 ns at ff with the routed
       wire of ``valid``.
   * - CR3
     - medium
     - ``noise`` integrated from 250 kHz, biased from ideal sources and held the aux gates with dividers.
     - The band starts at the loop's corner a fs / (2 pi), with a measured at each corner from two one-window
       runs; bias from the ``bias`` cell; aux gates at the DCIA's held output (note "Noise integrated above the
       offset loop's corner").
     - ``noise`` at every corner in CI, extracted. 99.4, 102.7 and 102.8 uV at tt, ss and ff, from 34.2, 26.4 and 42.1 kHz (CI run of commit 4acd4a4).
       The model's fit runs the same deck for each sample and takes its comparator noise from this estimate.
   * - CR4
     - medium
     - ``recovery``, ``supply`` and the settling run of ``levels`` ran at the default tolerance without a check.
     - They keep the default tolerance with the local step cap, after comparison runs at reltol = 1e-4 at every
       corner gave the same decisions (note "Comparator benches at the default tolerance with a local step
       cap"). The converter runs of ``levels`` use reltol = 1e-4.
     - ``recovery``, ``supply`` and ``levels`` in CI.
   * - CR5
     - medium
     - In ``levels`` at ff the integrators started up to 38 mV from their settled values.
     - The settling run writes every node at a quiet instant and the converter starts from all of them, with
       the input at zero until the sampler takes over (note "Whole converter started away from the settled
       loop"). ``levels`` prints each deviation and exits non-zero above 2 mV.
     - On the schematic 0.008, 0.024 and 0.128 mV at tt, ss and ff (commit 172c922). On the drawn core the start misses by common mode alone, 2.2 mV at tt and 3.3 mV at ff (note
       "Converter start on the drawn core moves the DCIA's common mode"), so ``levels`` runs on the comparator's
       schematic and the drawn core's start is pending. CI run of commit 4acd4a4: ``levels`` 1.143, 0.708 and
       1.021 LSB.
   * - CR6
     - medium
     - The worst settled offsets left 0.17 to 0.42 mV for extraction, and the unchopped half-sum was not
       explained.
     - Sample 10's half-sum is explained at each corner by the DCIA's own offset, the latch offset and a
       fixed remainder (note "DCIA offset in the unchopped offset"); the DCIA amplifier and Gm2's pair were
       resized for offset; the choppers and zero switches are drawn as mirror images with balanced routes
       (note "Unequal wiring on the comparator core's differential pairs").
     - ``offset`` on the extracted core in the CI run of commit 4acd4a4: worst 0.594, 0.656 and 0.531 mV
       (sample 10), half-differences within 0.19 mV, standard deviation of the settled states 0.249, 0.302 and
       0.225 mV, so the limit is 4.0, 3.3 and 4.4 standard deviations. Short of four at ss (pending).
   * - CR7
     - medium
     - Nothing had been run between the three locked corners, nor at 45% and 55% duty.
     - ``make crossings`` and ``make duty`` outside CI.
     - ``make crossings`` on commit 4f7a65b: every row held at the six crossings except ``loops_pm`` (28.2 to
       32.7 deg, as at the locked corners) and ``dcia_pm`` at the three ff crossings (49.6 to 54.1 deg), both
       pending. ``make duty`` on commit 4acd4a4: 0.656 mV at ss with 55% and 0.531 mV at ff with 45%. DR5's
       comparison: the settled half-sum follows each sample's DCIA offset with a slope of 0.10 to 0.15 (README,
       "Crossings and clock duty").
   * - CR8
     - low
     - ``recovery.sp`` held typed times for one clock.
     - ``bench/recovery.py`` writes its runs from the clock and settling parameters and the control delays that
       its timing runs, on the kit's cells and in Icarus, measure.
     - ``recovery`` in CI.
   * - CR9
     - medium
     - ``levels`` and ``supply`` started four ngspice runs each while ``signoff`` ran three corners.
     - A command bench starts no more runs than the cores it may use; each run records its CPU and peak memory.
     - ``.ci/run`` prints the peak memory: 12.18 GB in the CI run of commit 4acd4a4.
   * - CR10
     - high
     - The DCIA's reach was about two standard deviations of the raw chopped offset.
     - Less mismatch in Gm1's current sources, an aux pair with 1.5 times the gm, a longer Rint, and a search
       of +-32 mV (note "DCIA reach short of the raw offset spread").
     - ``make dcia-range`` (working tree on commit 4f7a65b): reach 21.6, 19.6 and 23.7 mV; ``offset`` in the CI
       run of commit 4acd4a4: standard deviation of ``raw_difference_mv`` 2.37, 2.44 and 2.32 mV, so 9.1, 8.0 and
       10.2 standard deviations, with the largest raw offset 3.97 mV.
   * - CR11
     - high
     - Found while closing CR1: the converter's supply rang at every clock edge, from 1.692 to 1.955 V, through
       the bench's 0.5 ohm and 2 nH.
     - 100 pF of on-chip decoupling (``decap``, NMOS gate capacitance behind 2 ohm of poly), which holds the
       ringing within about 10 mV (note "Converter supply ringing at every clock edge").
     - ``levels`` in CI.
   * - CR12
     - high
     - Found on the first drawing: unequal routes gave the core a systematic offset that the DCIA had not
       nulled after eight conversions at ss (3 wrong decisions in ``core_recovery``), and ``stability`` read
       margins a turn away, which hid the DCIA's window-open margin (notes "Unequal wiring on the comparator
       core's differential pairs", "Slow full-scale recovery from long fold-node routes" and "DCIA margin with
       the window open, hidden by a phase a turn away").
     - Mirror-image routes; every margin brought into -180 to 180 degrees.
     - ``core_recovery`` 0 wrong at every corner, and ``loops_pm`` unmet at 28.6 to 30.7 deg (CI run of commit 4acd4a4;
       pending).
   * - CR13
     - medium
     - ``dcia_loop`` cut the loop at one node, which loads it differently from the loop as built.
     - Two differential current injections, one at each end of the forward path (note "Offset loop margin measured
       without a cut").
     - ``dcia_loop`` in CI.
   * - CR14
     - high
     - At ff and 85 C an off window pfet leaked 0.26 uA from the saturated preamplifier into Cint, and codes
       followed the chopper state (1.76 LSB).
     - T window switches, middle node held at vcm.
     - ``make reset-levels`` at ff, outside CI (0.658 LSB, commit 281b925).
   * - CR15
     - high
     - With the cells' timing at ss, full scale left a Gm1 fold node at the supply through the reset; 10 of 20
       decisions wrong.
     - A fold reset joins the fold nodes from the decision until ``latclk`` falls.
     - ``recovery`` in CI; ``make recovery-crossings``.
   * - CR16
     - high
     - The first fold reset opened with the outputs and enlarged the unchopped offset by about a third; 1.344 mV at
       ss in thirty samples.
     - Two stacks on ``prst`` and ``latclk`` before the fold chopper.
     - ``make offset-spread``, outside CI.

Findings of the review of the model plan
----------------------------------------

The model plan was reviewed with short numpy models of a 10-bit SAR before the model was written. Each finding is
answered in ``model/himmel_sar.sv``, ``model/fit.py`` and the benches that run them.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - MR1
     - high
     - A residue from the fitted bit capacitances alone misses the transistors' gain error of +2.4 to +3.8%,
       which comes from top-plate capacitance beyond the CDAC, so the model's codes would differ by 10 to 18
       LSB at the ends of the range.
     - The model solves the charge on each top plate with the nine bit capacitances, measured with the top
       plates held at VCM, and the voltage-dependent parasitic ``C_p(v)`` from an AC sweep of the top plate
       with the sampler open. Nothing is fitted from the codes.
     - ``levels`` prints ``model_error_lsb`` and ``model_gain_error_pct`` beside ``gain_error_pct``. At ss all
       eight codes agreed (2.430% for both); at tt the model gave 1 LSB more at -1.05 and -0.70 V and 3.089%
       against 3.215% (note "Block fits of the model").
   * - MR2
     - high
     - With ``valid`` as a clock and an ordinary input delay, the flow checks ``dec`` against the next edge of
       ``valid`` and hold repair may add delay on ``dec``.
     - ``valid`` is a clock rising the latch delay after the falling edge of ``clk``; ``dec`` has an input
       delay of the period less the lead measured by ``make strongarm-margin``, so it is checked against the
       edge that captures it; ``dec`` and ``valid`` are dont-touch, so no repair buffers them.
     - The ``flow`` bench prints ``dec_slack_ns``: 0.120 ns at the slow and 0.273 ns at the fast corner, and
       -0.201 ns with the slow library at -40 C, which is open (note "Timing of dec against valid in the
       logic's flow").
   * - MR3
     - high
     - The kit draws MIM mismatch inside ngspice, so a model that reads capacitors from the netlist text has
       none, and the size of the mismatch depends on the model file (0.2% for a 2.4 um unit in the combined
       models, 1.2% in the separate MIM model file).
     - Each bit's capacitance is measured by charge for every sample. The datasheet gives the SNDR with each
       bit's deviation scaled to the larger figure. A planted fault moves two units of b8 onto b7's bottom
       plate.
     - The ``model`` bench at four samples a corner; ``make mismatch-figure``; the fault
       ``tests/faults/cdac_msb_units_on_bit7.patch``, which must fail ``sndr``.
   * - MR4
     - medium
     - A short sine run cannot separate the third harmonic of the bin-509 tone, and an always-on run misses
       the pedestal and the droop over ten hold cycles.
     - The tracking term from one period of an always-on sampler, the pedestal and droop from a clocked run at
       five DC levels, and once at each corner a coherent clocked transistor record of 64 conversions beside
       the model's figure for the same record.
     - ``make sampler-record``: held-value SNDR of 81.8, 71.3 and 78.9 dB on transistors against 82.1, 72.5
       and 80.4 dB in the model at tt, ss and ff, residual 28 to 51 uV rms (note "Block fits of the model").
   * - MR5
     - medium
     - The chopper residual lands in the single fs/2 bin, so dropping or doubling it moves the SNDR by up to
       1.5 dB; a record from reset smears the decaying alternating offset; a model with one integrator per
       chopper state nulls the half-sum that the circuit keeps.
     - ``scripts/spectrum.py`` counts fs/2 once and excludes DC; the record starts after 32 conversions; the
       model has one demodulated integrator.
     - ``tests/test_spectrum.py`` (alternating sequence, DC, decaying burst, factor-of-2 and wrong-bin cases)
       and ``tests/test_model_loop.py`` ((1 - a)^n from 10 mV, half-difference to zero, half-sum kept).
   * - MR6
     - medium
     - Found while fitting the model: the top-plate capacitance beyond the bits is 270 to 430 fF a side on the
       drawn core (about 120 fF more than on the schematic, from the core's input wiring), 4 to 6.4% of the array
       against the plan's 3%. Its fall with voltage gives a third harmonic of -59.9 dBc at tt, which sets the
       SNDR.
     - None aimed at it. The fold reset of CR15 holds the comparator's input in its reset state, where the
       parasitic is about 240 fF a side below 0.4 V and rises to about 370 fF at 1.2 V. A shorter input route or a
       smaller comparator input pair would reduce it further.
     - The ``model`` bench: 57.20 to 57.58 dB at tt before CR15 (note "Block fits of the model"); 59.53 dB at
       worst, at ss, in the CI run of commit 01c5263.
