Design review: the project's table
==================================

Every finding of the reviews of Atimbre, each with the test or run that shows it closed and its state:
the plan's first review (DR1-DR12), the second review of the plan (R2-1 to R2-4), the review of the first
cut (FC1-FC12), the review of the changes after it (AR1-AR5) and the review of the drawn core (DC1-DC5). "Built" means the test or run exists here
and was run as stated. The core (the OTA and both PWM comparators) is drawn (``layout/core.tcl``) and every
bench that instantiates it simulates its extraction (capacitance only, fingers merged: ``layout/reduce.py``);
the other blocks are xschem schematics. Figures name their run; "CI run" in the sections before the drawn
core's review is the test run of commit 4266aea (``.ci/run`` on a fresh clone, empty HOME, 47.0 minutes); the
README's table is from the test run of commit 7944578. Rows not met stand in
``signoff/pending`` with their best figure.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 40 30

   * - id
     - finding (short)
     - test or run here
     - state
   * - DR1
     - windows opened before the loop settled; runs too short
     - ``atimbre/post.py``: every window starts at READY (or release: HOLD falling) + 15 us and is counted in
       carrier cycles; no READY or release fails the run (``tests/test_post.py``). Decks: ``static`` 92 us,
       ``tone`` 195 us, ``offset`` 42 us (released from the bench at 10 us), ``carrier`` 35 us.
     - built; run in ``wakeup``, ``static``, ``tone``, ``idle``, ``offset``
   * - DR2
     - dead time costs THD in BD
     - ``tnet`` with Rx 50 k (fz 76 kHz); ``driver`` bench prints dead_rise_ns and dead_fall_ns at every corner
     - bench built and run; the model carries each leg edge's delay hard, soft and idle against the load
       current from the ``driver`` bench at each corner (``doc/model.md``)
   * - DR3
     - ``ota`` bench without DC feedback
     - ``benches/ota.sp``: DC closed through bench inductors in series with AVDD/8, FBA/FBB AC-grounded; prints
       vocm, vod_mv and vsum beside pm_deg
     - built and run at every corner
   * - DR4
     - duty error on each leg is not what the loop regulates
     - ``agree`` on the differential duty
     - built: ``agree`` command bench (``atimbre/model.py``), row ``model_agreement`` at every corner
   * - DR5
     - shared ground and no package
     - PGND for bridge and drivers, AVSS for the analog; every supply, ground and output pin of every bench
       through the package (``benches/board.spice``, block benches)
     - built; the model takes the comparators' delays from the packaged ``pwmcmp`` bench
   * - DR6
     - DVDD absent: shifters power up either way
     - ``dvddok`` and three ``lvlup`` with their safe outputs strapped in ``spice/analog.spice``; ``lvl`` bench
       (AVDD ramped with DVDD absent, DVDD late, DVDD dropped), project row ``lvl_safe``
     - built and run at every corner, 2.7 and 3.6 V
   * - DR7
     - pop from offsets, unseen without mismatch
     - ``offset`` prints pop_mv from EN through release; project row ``offset_pop`` (30 samples, ss_cold)
     - built and met in the test run of commit 02c038d: offset -8.4 / +6.9 mV (3 sigma of 30 samples, ss_cold), pop at most 9.6 mV
   * - DR8
     - shifters at AVDD 3.6 V with DVDD 1.08 V
     - ``lvl`` at every corner with AVDD 2.7 and 3.6 V
     - built and run
   * - DR9
     - a stopped clock leaves the sequencer part-way
     - ``rtl/wakeseq.sv`` forces its state asynchronously while en or rst_n is low; ``seq_reset`` (Icarus)
     - built and met: ``seq_reset``; ``seq_bench`` (``benches/seq_bench_tb.sv``, the sequencer around the loop
       model: EN toggled in every phase, EN pulses shorter than a carrier period, EN before the carrier, runt
       clocks, RSTN mid-count), failures 0; the planted fault ``wakeseq_count_sync_clear`` fails it
   * - DR10
     - overload winds up the integrators
     - OTA output clamp at VTH/VTL from the carrier's ladder, with a dead zone (``xschem/ota.sch``)
     - built and met: ``benches/overload.sp`` (M = 1.3 for 40 us, then 0.7; rows overload_recover and overload_stable at ss_cold and ff_hot); recovery 11.79 us at ss_cold, 8.50 us at ff_hot, no unstable cycle, VOP/VON at most 192 mV beyond VTH/VTL (schematic core, commit 3c75307); CI run on the drawn core in the README
   * - DR11
     - carrier range at the corners
     - ``benches/carrier.sp`` at every corner, both supply and both temperature ends
     - built and run
   * - DR12
     - SUM at VCM during hold; OTA input range
     - ``ota`` prints vsum; the input common mode 0.9 V +- 0.1 V is a port requirement with its rows
       ``input_cm_gain`` and ``input_cm_stable`` at ss_cold (``static`` at vcm_in 0.8 and 1.0 V)
     - built and run

Second review of the plan
-------------------------

Four cases found by reading the plan and the specification, each checked here against the built
circuit, benches or measurement where they exist. Each case below held for the plan as it stood.

R2-1  The model's THD leaves out comparator delay modulation and triangle nonlinearity
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The THD budget allows 0.005 % for each, but a loop model with fixed rise and fall delays and a triangle
given only by its peak, valley and slopes makes both terms zero. At ss_cold, 2.7 V, a fall-minus-rise
delay that varies with crossing level by 3 ns (third harmonic, per leg) gives 2 x 3 ns x 0.77 MHz =
0.46 % of open-loop error; over M = 0.7 and abs(1 + L) = 23 that is 0.029 %, so a true 0.057 % would
print as about 0.028 %. No transistor row measures harmonics, and the loop hides the error from dc_gain.

Rule for the model: at each corner the ``model`` command extracts the PWM comparator's rise and fall delay
against crossing level and the triangle's sampled waveform from block runs, and the model uses these
tables, not constant delays and straight slopes.

Built: ``model/loop.sv`` takes each comparator's delay at 10, 30, 50, 70 and 90 % of the swing, rise and
fall, and the delay added at 3/4 of the triangle's slope (``pwmcmp`` bench), and the triangle as 41 measured
points over one period (``carrier`` bench, ``carrier.raw``); ``doc/model.md`` lists every parameter and its
bench. State: built; ``thd_6k`` is measured at every corner (``signoff/pending`` while missed).

R2-2  A window that opens at READY + 15 us misses the pop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The closed loop removes a release step of K x 50 mV with a time constant of about 2 tau_a / K (2.1 us,
2.6 us at the slow corner): less than 1 mV is left after 15 us, so a pop measured in the common window
reads near zero on a macro that pops.

Fixed: ``pop_mv`` of ``wakeup`` and ``offset`` is taken from EN rising through READY + 15 us and beyond,
over every carrier cycle, including the part cycle before the first carrier edge and the cycle of
release (``atimbre/post.py``, functions ``wakeup`` and ``offset``; ``atimbre/measure.py``, ``pop``). Only
``offset_mv``, ``gain_err_pct``, ``eff_pct``, ``unstable_cycles``, ``gain_err_db`` and ``iq_ma`` use the common
window. The 30-sample ``offset`` run is in the sign-off configuration. Tests:
``tests/test_post.py::test_wakeup_time_and_pop`` (a 600 mV step in the three cycles after
release is read as 600 mV), ``tests/test_measure.py::test_pop_counts_the_part_cycle_from_enable``.

R2-3  Gain and agreement errors are signed, against upper limits only
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``dc_gain``, ``gain_6k`` and ``model_agreement`` have only a maximum, so a signed error passes any low gain.

Fixed for the transistor rows: ``gain_err_pct`` is abs(out / (2 x in) - 1) x 100 and ``gain_err_db`` is
abs(20 log(out / in) - 20 log 2). Tests with errors of either sign that must fail:
``tests/test_measure.py::test_gain_error_is_a_magnitude`` and ``test_gain_error_db_is_a_magnitude``.
``duty_err`` of the ``agree`` bench is the magnitude of the difference of the differential duty (dA - dB),
model against transistors, with each leg's signed error printed beside it (``atimbre/model.py``,
``agree_bench``).

R2-4  The input common-mode voltage was never stated
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

SUM settles at (2 x input CM + PVDD/2) / 3; with inputs at AVDD/2 it would sit at the top of the OTA's
input range at ss_cold, 2.7 V, with carrier ripple beyond it.

Fixed: the input common mode is a port requirement of ``atimbre``: 0.9 V +- 0.1 V (README, "Port requirement"), and
every whole-circuit bench drives its inputs at ``vcm_in`` = 0.9 V through 1 kohm each. The limits of the
range run at ss_cold in the project rows ``input_cm_gain`` and ``input_cm_stable`` (``static`` at vcm_in =
0.8 and 1.0 V, held to the ``dc_gain`` limit and to ``pwm_stable``). The OTA's input range is sized for SUM from 0.9 V to AVDD/2 with
the carrier ripple on top (``xschem/ota.sch``).

Review of the first cut and of the changes after it
---------------------------------------------------

The findings of ``design-review.md`` on the first cut (FC1-FC12) and on the plan's changes after it (AR1-AR5).
Figures are from the runs named in each row, in the README or in the notes cited.

.. list-table::
   :header-rows: 1
   :widths: 6 24 40 30

   * - id
     - finding (short)
     - test or run here
     - state
   * - FC1
     - a whole-circuit run cost 16.8 s of CPU per simulated us (364 PSP)
     - ``make cost`` (``benches/cost.sp``, ``atimbre/cost.py``): CPU s per us, points per cycle, PSP count; CI time
     - CI time built (CI run, README); cost open: 5.14 s per us at tt against 2.5 on the drawn core's reduced extraction, 205 PSP (4.39 on the schematic with the internal nets' wire loads and chgtol 1e-13; 3.55 without them at chgtol 1e-12, which stopped two runs once they were added): ``doc/notes/whole-circuit-speed.md``, ``wire-loads-internal-nets.md``, ``core-layout.md``; ``signoff/pending`` whole_circuit_speed
   * - FC2
     - PWM comparator out of range at the old window; delay moved 1.1 ns
     - window AVDD/4..AVDD/2 with VCMO (``xschem/carrier.sch``, ``spice/analog.spice``); ``pwmcmp`` bench rows pwmcmp_delay, pwmcmp_delay_span, pwmcmp_hysteresis, pwmcmp_decisions at every corner, 2.7 and 3.6 V
     - built and met on the drawn core (both comparators, CI run): delay at most 17.42 ns, span at most 0.205 ns, hysteresis from 6.13 mV, no wrong decision
   * - FC3
     - OTA clamp leaked 0.13-2.6 uA at VTH
     - dead-zone clamp (``xschem/ota.sch``); ``clamp`` prints clamp_leak_na (row clamp_leak: the clamp mirrors' currents on the schematic OTA, which at DC is the drawn core), its points reached by DC sweeps since the crossed corners ss, 85 C, 3.6 V and ss with bcs passives showed operating points that fell back to a transient one (``doc/notes/crossings.md``); AR5 below
     - built and met: at most 0.5 nA (ff_hot), 0.084 nA at ss, 85 C, 3.6 V
   * - FC4
     - stage 2 cut so that a planted fault would show
     - stage 2 at 80 uA, Cc 2.1 pF, Rz 2.6 k on their merits; fault ``tests/faults/ota_cc_decade.patch`` (Cc a decade small in each dimension, alike in schematic and layout, so LVS still matches) caught by ota_pm in ``signoff/atimbre.toml`` and by ota_pm_drawn in ``signoff/core.toml`` (``doc/notes/ota-miller-fault-margin.md``)
     - built: pm 81.9-91.4 deg; the fault reads 12-19 deg
   * - FC5
     - ``m=`` on the project's own subcircuits
     - two ``hbleg`` cells (``spice/bridge.spice``), decoupling as 16 instances (``spice/analog.spice``)
     - built (netlists read: no ``m=`` other than 1 on a project subcircuit)
   * - FC6
     - triangle slope 7 % p-p from the comparators' input pairs
     - 48 pF timing capacitor, comparator first stage clamped, steering switches driven by an inverter (``doc/notes/carrier-slope-comparator-triode.md``, ``carrier-peak-turnaround.md``, ``carrier-clk-driver.md``); ``carrier`` prints slope_dev_pct (row carrier_slope)
     - open: 1.18 % at ff_hot, 85 C, 2.7 V with the drawn core's comparators (CI run); under 1 % at the other 11 points (0.23 % the least) (``signoff/pending``; three attempts in the notes)
   * - FC7
     - ``dvddok`` held OK high for 0.7 us of an AVDD ramp
     - static detector (``doc/notes/dvddok-power-up-state.md``); ``lvl`` bench, row lvl_safe
     - built and met: failures 0 at every corner, 2.7 and 3.6 V
   * - FC8
     - carrier 1.5 % inside its limit
     - recentred (RSET); carrier_freq at every corner and end
     - built and met: 0.7914-1.1815 MHz, inside 0.7875-1.1875
   * - FC9
     - outputs without package
     - ``benches/board.spice``: OUTA/OUTB through the package in every whole-circuit bench
     - built
   * - FC10
     - (noted) wake-up rows cannot see an open loop
     - dc_gain, gain_6k and the 30-sample ``offset`` in CI
     - built: dc_gain (at most 0.325 %) and gain_6k (0.0068 dB) met, offset_pop met over 30 samples on the drawn core (CI run)
   * - FC11
     - the whole circuit did not start from the supply ramp at tt, -20 C
     - ``static`` at every corner and both temperature ends, ``wakeup`` at every corner; the ``crossings`` target (``benches/crossings.toml``: ss 85 C 3.6 V, ff 85 C 2.7 V, ff -20 C, ff with wcs passives, ss with bcs)
     - built: static and wakeup start at every corner and temperature end (CI run); ``make crossings`` at commit 3c75307: every block works and ``idle`` starts from the ramp at all five crossed corners; its one block finding (the ``ota`` bench's operating points) mended, carrier_slope's known point seen again (``doc/notes/crossings.md``)
   * - FC12
     - THD 0.17 % on the transistors, bursts at zero crossings
     - ``tone`` prints thd_pct (row tone_thd); measurement test ``tests/test_measure.py`` (harmonics); the mechanism: the ripple fed back through Rfb and the OTA arrives too late for the second leg's crossing near zero (``doc/notes/tone-thd-zero-crossing-bursts.md``); fix: the T network at half its impedance with the same time constants
     - built and met: 0.0368 % at tt on the drawn core (``signoff sim`` at commit 2c7967f; CI run in the README); 0.0399 % on the schematic (commit 4230a7e)
   * - AR1
     - carrier slowed 20 % by the new window
     - charge current from AVDD/RSET x 5/8, recentred
     - built and met (carrier_freq)
   * - AR2
     - 5-10 ns bridge slew would cost THD
     - driver bench prints edges and dead time at every corner (``doc/notes/driver-edges-vs-dead-time.md``)
     - dead time met (<= 1.39 ns); edges 0.27-0.96 ns, not 2-3 ns (``signoff/pending`` driver_edges)
   * - AR3
     - small comparator pairs would pop
     - input devices 2 x 100u/1u a side (``xschem/pwmcmp.sch``); ``offset_pop`` over 30 samples
     - built: offset_pop at most 10.61 mV over 30 samples on the drawn core's extraction, offset 3 sigma -9.11 mV (CI run)
   * - AR4
     - CI arithmetic left benches out
     - ``make cost`` and the CI time
     - CI time built (CI run, with ``overload``; ``agree`` is not built yet); cost open with FC1
   * - AR5
     - ``ota`` bench closed DC at VCMO, not PVDD/2
     - AVDD/8 in series with each bench inductor; ``ota`` prints vsum
     - built

Review of the drawn core
------------------------

The findings of ``design-review.md`` on the drawn core (DC1-DC5): the CI run of the landed design on a clean
clone, every leaf netlist, level and bench, and ``tone`` outside CI at ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 24 40 30

   * - id
     - finding (short)
     - test or run here
     - state
   * - DC1
     - THD on the transistors judged at tt alone; the model compared at tt only
     - row ``tone_thd`` at tt, ss_cold and ff_hot (``signoff/atimbre.toml``, first of the project's rows so that its long runs start early); ``make test`` prints the model's ``thd_6k`` against ``tone_thd`` at each corner, a difference over 3 dB a listed miss (``atimbre/compare.py``); the model against the transistors in ``doc/model.md``; the slow corner: what sets its bursts and the attempts at its margin in ``doc/notes/tone-thd-ss-cold-output-stage-step.md``, ``tone-thd-ota-current.md``, ``tone-thd-tnet-zero.md``, ``tone-thd-driver-step-what-if.md``
     - built and met: tone_thd 0.0361 % tt, 0.0389 % ss_cold, 0.0274 % ff_hot (test run of commit 7944578); the model 0.0264 %, 0.0313 %, 0.0210 % (thd_6k met), 2.7, 1.9 and 2.3 dB under the transistors, both read from carrier-cycle means, so neither bounds the other; within 3 dB at every corner since it carries each OTA output's step at a leg's edge and the common-mode loop (``doc/notes/model-ota-output-steps.md``; it read 4-5 dB over them before); the slow corner's margin not widened: a faster OTA (0.0519 %), the T network's zero at 114 kHz (0.0400 %) and stronger driver turn-on as a what-if (0.0537 %) each raised THD at ss_cold against 0.0397 %, and were not kept
   * - DC2
     - the dead time judged by no row; the driver fed by an idealised inverter; the gate bus lumped
     - ``driver`` bench in the sign-off configuration: each driver fed by a whole ``pwmcmp`` cell, each leg's gate bus in ``hbleg`` as two sections of its 300 um Metal3 line, non-overlap read at the far fingers; rows ``driver_nonoverlap`` (at least 0.2 ns), ``driver_dead_time`` (at most 2 ns), ``driver_shoot_charge`` (at most 0.5 pC) at every corner and supply end; sf and fs in ``make crossings`` (``doc/notes/driver-far-fingers.md``, ``doc/notes/crossings.md``)
     - built and met at every corner and supply end (test run of commit 7944578): non-overlap at least 0.307 ns (ff_hot, 3.6 V), dead time at most 1.315 ns (ss_cold, 2.7 V), shoot-through charge at most 0.071 pC (ff_hot, 3.6 V: the held PMOS gate kicked by the output's dV/dt, ``driver-dvdt-turn-on.md``); sf and fs: non-overlap at least 0.425 ns; no overlap anywhere, so the driver is unchanged
   * - DC3
     - die PGND and die AVSS two isolated grounds, though both tap one substrate
     - 20 ohm from die PGND to die AVSS in ``benches/board.spice``, so in every whole-circuit bench; the value from the kit's ``ptap1`` law and the floorplan, and the bridge's guard rings and distance from the core for its drawing, in ``doc/notes/substrate-pgnd-avss.md``
     - built: every whole-circuit bench of the test run of commit 7944578 had the substrate path (figures in the README); the minority carriers injected by a leg's body diode are in no model here and stay open
   * - DC4
     - CI 48.4 min and 310 CPU-minutes before the model's benches; a 2-core machine would miss CI's 120 minutes
     - CI's wall and CPU time from a clean clone in ``doc/notes/ci-time-with-the-model.md``; ``make cost``; the whole-circuit benches end at the last cycle their figures read (``static``, ``idle``, ``offset``, ``overload``, ``wakeup``: the carrier's period read in the run), the ``carrier`` bench at 27 us, the ``driver`` bench at 10.44 us
     - open (``signoff/pending`` whole_circuit_speed): the test run of commit 7944578 took 103.6 minutes and 670 CPU-minutes on 8 cores (66.5 and 430 for commit 5960640) (``doc/notes/ci-time-with-the-model.md``): the cuts above took some 10 % of the simulated time, the two added ``tone`` corners and the ``driver`` rows add more, and the machine's cost per simulated us differed by a factor of 2 between runs (``make cost`` at tt: 5.14 s per us on an idle machine at commit 2c7967f, 7.54 at a load of 2 at commit f578713, 12.5-13.9 with eleven runs on the eight cores at commit 88a2ae2, the same circuit, with and without the substrate resistor and the two-section leg)
   * - DC5
     - ``dvddok``'s OK rising 84 mV below DVDD's least level; 222 nA against 0.2 uA
     - ``lvl`` copy e: OK's rising level with DVDD swept at DC and the detector's current with DVDD absent and present; rows ``dvddok_margin`` (at least 100 mV) and ``dvddok_current`` (at most 200 nA) at every corner and supply end; sf and fs in ``make crossings`` (``doc/notes/dvddok-rise-level-and-current.md``)
     - built and met at every corner and supply end (test run of commit 7944578): margin at least 138 mV (ss_cold, 3.6 V), current at most 113 nA; sf and fs: level 0.659-0.936 V, current at most 129 nA; the review's 0.996 V was read on a 1 us DVDD ramp, the detector's delay included (at DC 0.799 V), its 222 nA was a real miss, now mended (``xschem/dvddok.sch``)

Since the drawn core's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 40 30

   * - id
     - finding (short)
     - test or run here
     - state
   * - DS1
     - READY rises during a supply ramp; the THD figures fold carrier sidebands
     - datasheet: READY's pin row, "Waking and powering down", the THD rows and curve; ``doc/model.md``
     - documented: EN after the supply; neither THD figure bounds the other
