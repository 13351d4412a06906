Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation, and fixed
before design work began. A second set of cases was worked through the plan later. Each finding
is kept here with its failing case, its severity, the fix, and the test or run that shows it. A run
named "signoff" is a bench of ``signoff run signoff/tansy.toml``; "later" names the part that will
show it and stands in ``signoff/pending`` until then.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - shown by
   * - R1
     - Benches measured against nominal references: at ss_hot the rppd terminations are about
       55.6 ohm, so a clean step reads about 3.4 pV*s of glitch and full scale from V/50 ohm
       reads 4.45 mA.
     - high
     - Every reference comes from the same run: the LSB is (v255 - v0)/255, settled levels are
       taken before and after each step, full scale comes from the termination current, and
       every window starts at the CLK fall that moves the switches.
     - ``tests/test_meas.py``: a first-order 1.12 LSB step reads ln(2) tau times the step
       (0.07 pV*s), a truncated or garbled record fails; ``tests/test_benches.py``; the glitch,
       convert and settle benches at every corner (signoff).
   * - R2
     - Registers launch on CLK rise while transparent-low latches close on the same rise: no
       hold margin at ff_cold.
     - high
     - latch_drv is master-slave (master transparent while CLK is high), so the switches move
       on the CLK fall and the hold margin is half a period.
     - ``make latch-timing``: setup and hold of latch_drv at ss_hot and ff_cold, with clk_drv
       loaded by 30 latches, recorded in ``doc/runs/latch_timing.md``.
   * - R3
     - The SFDR budget was read from the sampled record rather than the continuous
       zero-order-hold output; a -62 dBc circuit spur could fail the 54 dBc row.
     - high
     - One stimulus generator for decks and model, read as the row reads it. The k = 13 phase was
       later moved to the worst phase (case 3 below).
     - ``tests/test_stimuli.py`` and ``tests/test_meas.py`` (62.32 dBc at 0.65 rad and 56.90 dBc
       at 0.466 rad, known answers); the sfdr bench (signoff).
   * - R4
     - The glitch budget did not close: the skew split was 50 ps and 16 units move at 127 to 128.
     - medium
     - Clock tree <= 15 ps and MSB against LSB driver <= 25 ps; budget recomputed at the 1.75 mV
       LSB of ss_hot.
     - The glitch bench at every corner (signoff); switching instants per block, later (model).
       The driver skew is held on the instants at which the currents move: the model command's
       switching deck reads the LSB currents within -14 to +15 ps of the MSB's at every corner
       (clean-clone run of 0be9f74), while the latch bench's gate crossings stand 93 ps apart at
       ss_hot on purpose (pending ``latch_gate_skew``); glitch 0.27 to 0.81 pV*s.
   * - R5
     - The switch common source ignored body effect: SRC about VDDA - 1.3 V and a low crossing
       dips it by 0.27 V at ss_cold.
     - high
     - gm/ID tables at each device's real V_SB (``design/gmid.py``); raised crossing in
       latch_drv; SRC dip budget 100 mV.
     - The glitch bench prints ``src_dip_mv`` and ``cascode_vds_min_v`` at every corner
       (signoff).
   * - R6
     - The VLO rail could only source current, so it rose with code activity.
     - high
     - VLO from a diode reference and a PMOS source follower that sinks into VSS, MIM-decoupled.
     - The settle bench ends with 0 to 255 every period and prints ``vlo_ripple_mv``.
   * - R7
     - The power row missed the logic, which draws no current in d_cosim.
     - medium
     - The flow bench prints the routed logic's power and a goal bounds the sum.
     - The ``flow`` command prints ``logic_power_mw`` (0.92 mW, routed, typical Liberty, k = 13
       tone activity) under the row ``logic_power`` (2 mW), and the goal ``total_power_mw``
       adds it to the transistors' ``sfdr.power_mw`` against 35 mW (``doc/runs/flow.md``).
   * - R8
     - An LSB row outside the Q2 array sits 9.5 pitches from the centroid: carry DNL 0.18 LSB
       under a 2 % gradient.
     - high
     - The LSB row is the centre row of a 16 by 17 array (``design/placement.py``).
     - ``tests/test_q2_order.py`` (INL under a linear gradient below 0.05 LSB, from the
       placement); the ``placement`` command of ``signoff/src_array.toml`` on the drawn unit
       centres: gradient INL 0.0136 LSB, bowl ratio 0.298 (``doc/runs/array.md``).
   * - R9
     - Array ground drop was under-budgeted and invisible to C-only extraction.
     - medium
     - At most 0.6 mV between any two units, computed from the drawn mesh by the layout script.
     - ``layout/src_array.py`` prints the worst VSS difference between any two units from the
       drawn mesh at full current: 0.20 mV (``make gds``, recorded in ``doc/runs/array.md``).
   * - R10
     - The locked corners miss the level shifter's worst case: VDD 1.08 V against VDDA 3.6 V,
       slow and cold.
     - high
     - latch_drv and clk_drv sized for that case.
     - ``make latch-timing``, case r10 (ss, -40 C, VDD 1.08 V, VDDA 3.6 V), recorded in
       ``doc/runs/latch_timing.md``, and the current path at that crossing in
       ``doc/runs/crossings.md``.
   * - R11
     - Bias headroom at MOS and resistor corners: DREF below V_ov + 0.2 V.
     - high
     - V_ov of the unit 0.6 to 0.8 V, R chosen to centre DREF between its floor and the cascode's
       V_DS floor.
     - ``benches/blk_current.sp`` at every corner and at the MOS by rppd crossings, recorded in
       ``doc/runs/current_path.md``.
   * - R12
     - VDDA before VDD turns the DAC on.
     - high
     - The bias clamp is on by default (gate pulled up from VDDA) and released only by EN and VDD
       together.
     - ``benches/blk_current.sp`` prints the output current with EN low and with VDD absent,
       recorded in ``doc/runs/current_path.md``; the row ``vdda_first_off`` of ``signoff/tansy.toml``
       (``benches/blk_vdda_ramp.sp``: VDDA from 0 to 3.6 V in 1 us with VDD at 0, 1.7 to 2.1 uA at
       every corner) and the crossings in ``doc/runs/crossings.md``.
   * - R13
     - The CI budget had no margin.
     - high
     - Measure T at tt first; ``minutes`` on long benches; one code a period for dnl.
     - Wall times in ``doc/runs/wall_times.md``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - case
     - failing case
     - severity
     - fix
     - shown by
   * - 1
     - The VTERM source carries I(OUTP) + I(OUTN), 4 mA at every code, so full scale read there
       passes an inverted output or one that steers only 90/10; the plan never said which output
       code 255 raises.
     - high
     - Code 255 steers the whole current into OUTP, so v(OUTN) - v(OUTP) rises with the code.
       Full scale is signed: half the change of I(OUTP) - I(OUTN) from code 0 to 255, each
       difference the total termination current times
       (VOUTN - VOUTP)/(2 VTERM - VOUTP - VOUTN).
     - ``tests/test_meas.py``: an inverted output reads -4 mA, a 90/10 one reads 3.2 mA, the
       termination value drops out; the convert bench (signoff, row full_scale).
   * - 2
     - No row checks the half-period path from the routed logic to the latches; a line arriving
       late in the routed part is caught a period late.
     - high
     - The flow's SDC must constrain TM and TL to arrive 300 ps before CLK falls at the slow
       corner with derate, and the bridge delays must come from the routed clock-to-output
       delay at each corner.
     - Not built yet: the flow is pending, and the rule is kept in its pending row.
   * - 3
     - The SFDR row ran at a favourable phase (62.3 dBc ideal); at the worst phase (56.9 dBc
       ideal) a -60 dBc spur budget gives 52.3 dBc.
     - high
     - The k = 13 record uses the worst phase, 0.466 rad (56.90 dBc ideal); each circuit spur
       must stay below -65 dBc.
     - ``tests/test_stimuli.py`` and ``tests/test_meas.py``; the sfdr bench (signoff).
   * - 4
     - Sampling 16 points a period locked to the clock can under-read short switching errors.
     - medium
     - The bins are the exact time integral of the piecewise-linear simulated waveform, so a
       pulse counts by its area wherever it falls.
     - ``tests/test_meas.py``: 20 ps pulses at twice the height read 6.02 dB higher; a sine with a
       -40 dBc harmonic reads 40.0 dBc.

Revision 2
----------

The plan's second revision was reviewed against the first cut's records, by reading, by two
short decks (clk_drv alone, one latch_drv behind it) and by rerunning the placement code.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - shown by
   * - R14
     - The 190 core-minute CI budget was set from targets: a 250 ps largest step cuts only the
       quiet time points, a 26-device latch cuts at most 30 % of the devices, and dnl without
       KLU runs 1.37 times slower, so the lower bound was about 220 core-minutes.
     - high
     - Costs measured on a 30 ns slice of each deck (points per ns, ms per point) before the
       budget is fixed; the KLU failure cured at its cause (operating point from a transient);
       static benches on a 250 ps step with trap and ``xtrtol`` 20 once they agree with the
       50 ps settings within 0.005 LSB.
     - ``make cost`` (``benches/cost.py``) and the clean-clone run, recorded in
       ``doc/runs/wall_times.md`` with the settings comparison at tt. Once the fixture held the
       latches with ``.ic``, convert took the 250 ps trap settings (3.1 times faster), dnl trap
       with ``xtrtol`` 20 at 50 ps (1.7 times), and sfdr trap (1.6 times); startup and glitch
       missed the agreement and keep gear. The measured sum is in the pending row ``ci_time``.
       The ``.ic`` rows later left the KLU operating point of dnl at ss_cold, sample 2 unsolved
       (the run of bb5552b and the project's CI of 5f5822a stopped there); since 94254f0 the
       fixture holds each master through a 1 kohm that fades out in the first nanosecond, and
       the clean-clone runs of 94254f0 and c0214eb read all 8 dnl values.
   * - R15
     - The CLK-to-crossing budget of 0.8 ns at ss_hot was tighter than needed and paid from
       setup margin: clk_drv alone takes 0.84 ns there.
     - medium
     - CLK edge to crossing <= 1.2 ns at ss_hot, the cut taken in the slave and output stage;
       latch timing rerun after any clk_drv change.
     - ``make latch-timing`` at ss_hot, ff_cold and the level-shift crossing, recorded in
       ``doc/runs/latch_timing.md``.
   * - R16
     - The flow's output constraint was the 300 ps margin alone, not setup plus margin, so
       zero-slack routed logic could arrive 96 ps late at ss_hot; the CLK pin's kit buffer adds
       about 0.1 ns that clk_drv does not see.
     - high
     - Output delay is the worst recorded latch setup plus 300 ps, referred to the CLK fall,
       with the pin buffer counted as clock source latency.
     - ``flow/tansy_logic.sdc`` asks the lines 910 ps before the CLK fall (460 ps setup, 300 ps,
       150 ps for the line driver) with the pin buffer as source latency; ``tests/test_flow.py``
       holds it to ``doc/runs/latch_timing.md``; the flow reads setup slack 0.170 ns slow and
       0.653 ns fast with the 5 % derate (``doc/runs/flow.md``).
   * - R17
     - A planted layout fault of one quadrant left unmirrored draws the same map, because each
       quadrant is its own mirror image, and no single sub-quadrant slip leaves the placement
       rows.
     - medium
     - The layout fault is a drain via on the neighbouring source's track; the placement
       command also compares every unit centre in the GDS with the placement exactly.
     - The fault ``drain_on_next_track`` of ``signoff/src_array.toml`` (LVS fails; array_dnl
       reads 1.00 LSB in the patched copy) and the ``placement`` command, recorded in
       ``doc/runs/array.md``.
   * - R18
     - The model agreement row passes for an ideal quantizer: the ideal k = 13 record reads
       56.90 dBc and the transistors 56.9 to 57.2 dBc.
     - medium
     - Keep the locked row and add a goal on the circuit part of the spectrum: both spectra
       less the ideal record's complex spectrum, largest spurs on the same bins within 3 dB.
     - The sfdr command runs the model on the k = 13 record at its corner and prints
       ``circuit_spur_dbc``, ``model_spur_dbc`` and ``spur_gap_db`` (0.26 to 2.02 dB at the four
       corners, circuit spurs -76.0 to -79.9 dBc, signoff sim);
       the stretch row ``circuit_spur_gap`` and its goal hold it within 3 dB. The planted fault
       ``lsb_slave_load`` (LSB share of the slave dummy load 86 for 8.6) moves the LSB currents
       400 to 1055 ps late and takes ``sfdr_nyquist`` to 42.1 to 48.6 dBc at every corner
       (``signoff sim`` of a patched copy, model). The model switches each source at its gate
       crossing plus its group's current lag, read from the area of that group's output step.

Revision 3
----------

The plan's third revision, which draws the switching core and adds the modes, was reviewed
against the project's records and the clean-clone run of f1031aa, by reading and hand
calculation. R21 and R22 concern the modes, which were built after the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - shown by
   * - R19
     - Once latch_drv has a layout key, every bench simulates the extraction of the unchanged
       GDS, so the planted fault ``lsb_slave_load`` (a patch to the schematic) changes nothing,
       is not caught, and tansy ends SIGNOFF FAIL; the renamed latch variants also break the
       context lines of ``swapped_msb_outputs``.
     - high
     - The slip is planted in ``layout/latch_drv.py`` (the LSB variant's slave MIMs at ten times
       the LSB share of their area, 40 for 4.0 um^2) with ``build = "make gds"``; the patch
       sets the schematic's MIMs to the same size, so the extraction matches and the benches
       simulate the slip instead of stopping at the match. ``swapped_msb_outputs`` is
       regenerated against the instance lines of latch_drv_msb and latch_drv_lsb.
     - Both faults of ``signoff/tansy.toml`` in the clean-clone run of b71ef55:
       ``lsb_slave_load`` took ``sfdr_nyquist`` to 45.61 dBc at ss_hot (6 of its 8 values below
       50 dBc), ``swapped_msb_outputs`` read 20.95 LSB on ``function_tt``. Before it, the patched
       copy with the LSB share at 5.0 um^2 read ``sfdr_nyq_dbc`` 46.0 and 49.0 dBc at ss_hot and
       tt with the LSB currents 611 and 374 ps late (``signoff sim`` of the model command,
       extracted core, no mismatch).
   * - R20
     - Magic writes one device a finger: steer_msb's cascode alone is 16 fingers and latch_drv
       holds 34, so the drawn core could add 35 to 40 % to every time point.
     - high
     - The cascode is drawn as four 20 um fingers (the schematic's ng is 4 to match), every
       latch device as one finger; one extracted steer_msb and latch_drv were timed on a dnl
       slice before the rest was closed.
     - The slice record in ``doc/runs/wall_times.md``: 1,420 devices against 1,345, 0.4 to
       4.7 % more time a point. The clean-clone runs with the drawn core took 61 minutes and
       371.5 core-minutes (b71ef55, on a shared machine) against the caps of 80 and 450; both
       are recorded there.
   * - R21
     - At IBIAS 125.5 uA both bias drops halve: DREF falls to about 0.66 to 0.71 V against its
       floor of V_ov + 0.2 V, and VLO rises to about VDDA - 0.4 V, where the off switch
       conducts.
     - high
     - The bias holds R11 and the off switch's margin over the whole range, printed at 125.5
       and 251 uA at the bias crossings, or the range narrows. Both drops are now the V_SG of
       PMOS diodes, and a start boost charges VBC from EN so that the start at 125.5 uA stays
       within the enable row.
     - ``blk_current`` at both currents (``doc/runs/current_path.md``, schematic bias): least
       margins 0.098 V (DREF) and 0.095 V (cascode) at ss_hot and 251 uA, 0.117 and 0.482 V
       at 125.5 uA, the off switch at least 0.364 V below its threshold at every crossing; the
       rows ``function_2ma`` and ``full_scale_2ma`` at every corner, and the full scale against
       IBIAS at tt (``make full-scale-sweep``, 2.0036 to 4.0033 mA).
   * - R22
     - With EN low the logic's 40 registers still clock (0.69 mW of its 0.92 mW), d_cosim draws
       nothing, and subtracting I x VDDA for the IBIAS source also removes what IBIAS burns
       on chip.
     - high
     - The logic stops its own clocks with kit clock gates after its EN synchroniser (five
       gates, so that the line registers keep their setup slack), clk_drv stops CK and CKB, and
       a goal adds the routed logic's EN-low power to the transistors' standby figure; the
       standby row is the power at the VDD and VDDA pins, so the IBIAS source and pin are not
       counted, and the pin's own dissipation is printed beside it.
     - The ``standby`` row at every corner (19.1 to 31.2 uW in the clean-clone run of 94254f0,
       almost all of it the VDD pin buffers, after the VLO reference was switched off with EN
       low; ``doc/runs/standby.md`` has the steps) and ``standby_logic`` from the flow (55.4 uW
       at tt); the goal ``standby_total_uw`` adds the worst corner's row and reads 86.6 uW
       against 150 uW.
   * - R23
     - The drawn latch writes its master more slowly, so the setup that the flow's SDC stands
       on grows and the setup slack (0.170 ns) can go negative.
     - high
     - Latch timing rerun on the extracted latch at ss_hot, ff_cold and the level-shift
       crossing, the SDC renewed through its test, and the flow rerun.
     - ``make latch-timing`` on the extracted latch (``doc/runs/latch_timing.md``): with the
       first drawn master the setup at the level-shift crossing grew from 327 to 722 ps;
       the master's pull-downs went from 6 to 8 um, for 562 ps at ss_hot and 545 ps at the
       crossing. The SDC asks the lines 1012 ps before the CLK fall, and the rerun flow reads
       setup slack 0.0725 ns slow and 0.5525 ns fast (``doc/runs/flow.md``).
