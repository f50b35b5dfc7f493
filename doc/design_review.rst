=============================
Lazref design review findings
=============================

1. Scope
========

The plan of Lazref was reviewed before design work by reviewers who had only
the specification and the plan, and a second time after the first circuits
were planned. Each finding below gives the failing case, its severity, the
fix, and the test or run that covers it. Results in sections 2 and 3 come
from the whole sign-off run of the revision that fixed each case, on the
schematic. Results in section 4 come from the whole sign-off run of this
revision (`make test`), with the extracted core unless they say otherwise.

2. First review
===============

The findings of the first review are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, with result
   * - 1
     - A0 and its taps reach V_REF with a gain of about 21, so V_REF noise at
       1 kHz is about 1.4 uV/rtHz at tt.
     - serious
     - The output is filtered by R_F and C_F with its pole below the noise
       band of interest, bypassed during start-up. The filter now sits between
       R_L and the vref pin (finding 2.2).
     - noise bench at tt and slow (noise_1k, noise_integrated), which also
       fails when the poly resistors make no noise; psrr bench; startup bench.
       Met: 244 nV/rtHz at tt and 193 at slow, PSRR 69.4 dB or more.
   * - 2
     - With PMOS switches only, a set trim bit turned its unit off, and a
       perfect die was trimmed to 596.25 mV.
     - serious
     - lazref_trim has vss. A high bit turns its unit on through a source
       switch driven by an inverter.
     - function bench prints V_REF at codes 0, 16 and 31 and the error of
       each against (284 + code)/300. Errors of -0.05% to +0.07% at the three
       corners.
   * - 3
     - A0 and A1 inputs first paired for positive feedback, latching the core
       at zero.
     - serious
     - A0 inp = b_tap, inn = a_tap. A1 inp = e_tap, inn = c_tap. A2 inp =
       f_tap, inn = a_tap.
     - stability bench prints the phase of -T at 1 Hz, which is 180 degrees
       for negative feedback less the lag of each loop's dominant pole (160 to
       168 degrees at every corner); function bench prints V_B - V_A and
       V_E - V_C (within 0.03 mV at tt).
   * - 4
     - A loop broken at the amplifier output loses its compensation and its
       load, so the margin means nothing.
     - serious
     - Two-run Tian probe at vg, vn and vf with all loops closed.
     - stability bench (stability_a0, a1, a2), met with 59.7 degrees or more.
       The loop-gain measurement is tested on RC loops of known margin, in
       both orders and with a sign flip.
   * - 5
     - The trim law (304 + code)/320 could not reach 600 mV from a 570 mV
       reading, and a reading of 0 tied every code.
     - serious
     - Law (284 + code)/300, residual search over codes 0 to 31, fail on a
       parity error or a residual above 0.25%.
     - trimmed benches run the logic in Icarus on each reading. The logic's
       own bench (trim_logic rows) is not built yet and is pending.
   * - 6
     - pfet_01v8 needs 1.06 V of V_SG at tt and 1.18 V at ss, so a PMOS pair
       at the full node voltage has no tail headroom.
     - serious
     - Amplifiers sense taps at 3/8 of each node, with a pair of W/L 320 in
       its own well tied to the tail.
     - function bench prints each amplifier's tail V_SD and output margin at
       every corner. Tail V_SD is 324 mV or more at slow. The output margin
       is smallest at fast (10 mV for A2 against the 1.15 V top of the
       amplifier's 80 dB range).
   * - 7
     - Below 40% of nominal current the core has resistor-only states that
       A0's offset can hold.
     - serious
     - The start-up releases only once the drop across R0 shows that Q0 and
       Q1 carry the PTAT current. Every bench checks that drop before it
       prints a figure.
     - startup bench at -40, 27 and 125 C at every corner, met in 46 to
       116 us; startup_offset rows (finding 2.4); startup_idle bench, met
       with 21 nA. The start-up at -40 C over mismatch is not built yet and
       is pending.
   * - 8
     - The noise budget left out R3 and R4 and underrated the mirrors.
     - serious
     - Covered by the output filter of finding 1.
     - noise bench.
   * - 9
     - A0 needs an input offset sigma near 0.38 mV and 80 dB of gain at every
       corner.
     - serious
     - A0's pair is 720 um2 a side with 1200 um2 folding sinks.
     - vref_mismatch row met (599.0 to 601.1 mV); tc_mismatch row met
       (worst 54.9 ppm/C) after four recorded attempts in the design notes;
       stability bench; tc bench at every corner.
   * - 10
     - R_L/R0 was given as 10 instead of 5.2.
     - minor
     - Plan corrected.
     - none needed
   * - 11
     - The CPU budget exceeded the 30-minute aim.
     - minor
     - Recounted.
     - time of the CI run, recorded in the README.
   * - 12
     - The slope budget assumed a 5 mV process shift of V_EB.
     - minor
     - Slope row set at 3 ppm/C.
     - tc bench at every corner.

3. Second review
================

The cases of the second review are listed in the next table. Each was checked
with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, with result
   * - 2.1
     - A PMOS bypass switch at 600 mV cannot close, so V_REF would start
       through R_F alone, missing 200 us by a factor of 100.
     - serious
     - The bypass is an NMOS switch (W 0.42 L 0.15) with at least 0.4 V of
       gate drive at every corner. Its junctions lie on vl and vref, both
       at 0.6 V.
     - startup bench at every corner and temperature, met in 46 to 116 us.
   * - 2.2
     - A filtered mirror gate lags vg when the die heats quickly, moving
       V_REF by about 1% per degree.
     - serious
     - M8 and the trim units take their gate from vg. R_F lies between the
       R_L node (vl) and the vref pin, with C_F to vss and the bypass across
       R_F. The voltage on vl is flat in temperature.
     - tc bench (static); the filter carries no DC current.
   * - 2.3
     - A start-up bench that takes the final value from the end of its own
       transient can pass with V_REF frozen at a wrong value.
     - serious
     - The startup bench takes the final value from a separate operating
       point at the same code, supply and temperature, with the core check.
     - startup bench.
   * - 2.4
     - Start-up was never run with A0's offset in the adverse direction,
       which can hold the core off after an early release.
     - serious
     - Start-up runs with A0's input unbalanced by 1.2 mV towards
       turning the core off, and the release comparator offset by 13.2 mV
       towards an early release, 3 sigma each.
     - startup_offset rows of the project's configuration, at -40, 27 and
       125 C at every corner, met in 65 to 121 us.
   * - 2.5
     - A code change disturbs the output filter, so a verify reading taken
       within milliseconds is wrong.
     - serious
     - With the units driven from vg the code step reaches vl at once and
       vref follows with the filter's time constant (1.6 ms). The trim
       procedure waits 10 ms after a code change before the verify reading.
     - code_step row of the project's configuration (16 to 15 at tt), met
       in 2.44 ms.
   * - 2.6
     - No run measures the specified rows on the extracted core.
     - serious
     - A configuration of kind analog with the extracted core comes with the
       drawn core.
     - signoff/lazref.toml runs every row with the extracted core, and
       signoff/lazref_core.toml holds the drawn core to DRC, LVS and
       core_function at three corners (see section 4).

4. Review of the drawn-core plan
================================

The drawn core, the model and the trim logic were reviewed once the first
circuits had run, against the logs and waveforms of those runs. The cases
are listed in the next table. Results name the run that made them. The
model findings (16, 19 and 23) are covered by the model bench, the trim
logic bench and the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, with result
   * - 13
     - V_REF overshot at every power-up, to 726 to 1295 mV, because the
       output leg shared the pulled-down vg and the bypass charged C_F.
     - serious
     - The start-up holds vl and vref at vss until an RC delay after
       release, and C_F then charges through R_L. The bypass timer starts
       at the end of the hold.
     - startup_overshoot and startup_offset_overshoot rows at every corner
       and at -40, 27 and 125 C. Met: at most 0.131% (fast, 125 C), and 0.186% with the adverse offsets; settling 91 to 156 us.
   * - 14
     - With capacitance-only extraction, unequal wiring in R1's and R2's
       sections changes their tap ratios unseen.
     - serious
     - R2 is drawn as the mirror image of R1, jumpers and taps included,
       and the divider feet meet on the axis. The layout script reports the
       wiring resistance of every section.
     - tests/test_layout_wiring.py holds each pair of sections within
       10 Ohm. Met: the sections differ by at most 1.44 Ohm (this revision).
   * - 15
     - The worst TC of 20 samples (54.9 ppm/C) implied a sigma near
       25 ppm/C, so a new set of seeds would fail one time in three.
     - serious
     - The share of each mismatch group was measured and the largest terms
       were cut (design notes).
     - tc_mismatch row; `make mismatch-shares` and `make mismatch`.
       Missed: sigma 22.8 ppm/C over 200 samples on the extracted core (27.7 on the schematic), worst of the row's 20 samples 107.1 ppm/C on the extracted core; in the pending list with seven recorded attempts.
   * - 16
     - The model had no term for A0's input error.
     - serious
     - Term V_A0(T) from a run of the amplifier alone at its tap common
       mode, output voltage and gate-net load, with a supply term. The model
       also carries the leakage into vl, vref and the gate nets (design
       notes 1.33).
     - model row at every corner, residual printed every 5 C in the bench's
       log. Met: 0.097 mV at tt, 0.099 mV at slow, 0.081 mV at fast
       (`signoff sim signoff/lazref.toml model`, extracted core). The fault
       divider_d_short moves it to 3.87 mV at tt and is caught.
   * - 17
     - With the dividers outside the drawn core, its tap pins had no
       neighbours and nodes c to f had no pins.
     - minor
     - The drawn leaf's ports are the nets its neighbours need (a, c, d, e,
       f, a_tap, b_tap). The tap dividers, the cascode bias and the loop
       capacitors are in lazref_divider.
     - LVS of the core configuration. Met: LVS matches.
   * - 18
     - A slip planted in the schematic core is never simulated once the
       core is drawn, and a layout slip can pass every extracted row.
     - minor
     - The circuit fault sits in the start-up leaf, the layout fault in the
       layout script.
     - faults hold_gate_on_chain (startup_overshoot) and r2_tap_shifted
       (LVS). Both caught.
   * - 19
     - A valid reading near the fail threshold can trim outside +-0.3%
       once the trim units' own error adds.
     - minor
     - The fail threshold is lowered to a residual of 36,000 (0.20%), so
       every valid reading trims within 0.20% by the law plus the units'
       0.08%. Ties keep the lower code. Under mismatch the units' error at
       the major carry can pass 0.08% (design notes 1.40).
     - trim_logic bench: the last passing and first failing readings at
       both ends (57,029 and 57,028, 63,507 and 63,508), the tie at 57,600
       and every reading with its parity against the law written in the
       testbench. Met: 0 failures in 22 checks. The fault
       tie_keeps_higher_code is caught.
   * - 20
     - A0's offset alone can take 3 sigma of dies near the edge of the trim
       range.
     - minor
     - The spread of the mid-code reading is measured over 200 samples.
     - `make mismatch`. Mid-code reading 600.1 mV mean, 11.65 mV sigma, 1 of 200 samples (0.5%) outside the trim range on the extracted core (598.2 mV, 11.8 mV and 0.5% on the schematic).
   * - 21
     - The CPU budget for the extracted core was a guess.
     - minor
     - One extracted run of each bench kind was timed. Magic's netlist ran
       the function bench 6.6 times slower than the schematic, so the
       simulated netlist merges identical parallel fingers.
     - the CI log's time. The whole run of the three configurations took 32 minutes on 8 cores,
       over the 30-minute aim (the model bench and its planted fault add about 10).
   * - 22
     - A2's output sat 10 mV inside the amplifier's range at fast and vn
       20 mV above its floor at slow.
     - minor
     - The range is measured at each amplifier's own operating point. M4 to
       M6 were widened and the cascode bias lowered, so every output keeps
       its margin, also at the crossings.
     - amp_margin row at every corner. Met: 132.8 mV at slow at least, and 77.6 mV at the worst crossing.
   * - 23
     - V_REF is a 32 MOhm source, so load leakage moves it.
     - minor
     - The datasheet states the output resistance and the leakage allowed.
     - datasheet section 6: 32.2 MOhm at tt (27.4 to 37.0 MOhm over the
       corners, model resistor runs), 32 uV per pA of load, and the bypass
       switch's own 7.6 pA at 125 C, which the model carries.
   * - 24
     - The curvature branch was checked on the landed circuit: 93% of the
       bow removed.
     - note
     - none needed
     - recorded for the datasheet.

5. Review of the mismatch budget
================================

The mismatch budget of the plan (a lever for each term of the temperature
coefficient's spread) was reviewed before it was built. The cases are
listed in the next table. Results name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, with result
   * - 25
     - Q1 of more units than Q2 and Q3 shifts V_NL by V_T ln 2 and takes
       the mid-code V_REF below the function row.
     - serious
     - Q1, Q2 and Q3 of four units each against Q0 of 32; R0 retuned to
       125.1 um on the extracted core.
     - function and tc rows at every corner, and the bow of finding 24.
       Met: function 603.38 mV at tt, 602.76 to 603.78 mV over the corners; box TC 5.55 ppm/C at tt (6.83 ppm/C at fast); bow 122 uV with R3 to R5 and 2767.5 uV without them at tt, 95.6% removed (`make bow`, schematic core).
   * - 26
     - The budget's levers reached about 21 ppm/C of slope sigma, not the
       18 that passes a new set of 20 samples.
     - serious
     - A0's pair at eight times the shared amplifier's area with sinks and
       top sources cut by area, R1 and R2 in 16 sections tapped at 7/16,
       Q1 to Q0 of 4 to 32, the core mirror finger of W 1 two L 20.
     - `make mismatch` (200 samples at tt, extracted core) and the
       tc_mismatch row. Met: the row's 20 samples from 5.33 to 30.46 ppm/C
       (whole run). Over 200 samples a slope sigma of 20.16 ppm/C and
       1 sample over 60 ppm/C, both from a false sweep point at -40 C in
       sample 179; 15.55 ppm/C and none without it (design notes 3.1).
       The budget's 18 ppm/C is met only with that sample set aside, and
       the end-point check of the sweep is open.
   * - 27
     - A re-close on the upper trim bits alone leaves moves of one LSB slow.
     - serious
     - The bypass re-closes on an edge of any trim bit.
     - code_step, code_step_down, code_step_up and code_step_lsb (16 to 17)
       at 27 C at every corner. Met: 16 to 15 in 0.034 ms at tt; 16 to 0, 31 and 17 within 0.090, 0.089 and 0.057 ms at slow, the worst corner.
   * - 28
     - Amplifiers biased from vg would carry four times their current with
       the longer mirror finger, and A0's sinks at low gm/Id would keep its
       output above vg at slow.
     - serious
     - The amplifiers take their bias from vbp, a diode fed by a copy of
       vg; A0's sinks are two W 80 L 20 in series (gm/Id near 20) and its
       fold cascodes three W 8 L 6 fingers.
     - function bench (tail V_SD of each amplifier), amp_margin and supply
       rows at every corner, and the crossings. Met: amp_margin 92.8 mV at slow (341.4 mV at tt), 55.7 mV at the worst crossing (ss, 1.62 V, -40 C, low resistors and capacitors); each tail's V_SD 295 mV or more at slow; supply 29.6 uA at tt.
   * - 29
     - A0's larger pair puts the tap poles near 0.14 MHz.
     - minor
     - A0's loop crosses at 40 kHz or below.
     - stability_a0 at every corner and at the crossings, psrr row. Met:
       A0 57.9 deg at slow, 66.8 at tt, 76.5 at fast, 56.0 at the worst crossing (crossover 15 to 32 kHz); PSRR at 1 kHz 67.8 dB at slow.
   * - 30
     - The model fitted A0's input error on the shared amplifier cell.
     - minor
     - The model's A0 term comes from a run of A0's own cell at its own tap
       common mode and output level.
     - model row at every corner. Met: 0.288 mV at tt, 0.286 mV at slow, 0.265 mV at fast.
   * - 31
     - Readings from 570.00 to 570.28 mV pass the function row and fail
       trim.
     - minor
     - Recorded; the logic bench checks 57,029 (valid) and 57,028 (fail).
     - trim_logic bench. Met: 0 failures in 22 checks.
   * - 32
     - Trimmed V_REF bends down above about 90 C by 0.25 to 0.4 mV, from
       the bypass switch's junction leakage into the 32 MOhm vref node.
     - minor
     - Each leakage path into vref and vl is listed (design notes 1.43); a
       PMOS across R_F returns the switch's junction current.
     - leakage_bend row (tc bench) at every corner, limit +-50 uV. Met:
       -8.3 uV at tt, -9.6 uV at slow, -7.1 uV at fast (224 uV before the cancel).

6. Review of the restored resistor model and the two modes
==========================================================

The plan gained the restored resistor model, the re-centring, the two modes
of the buffered output and the bias currents, and a CPU budget in
core-minutes. The cases are listed in the next table. Findings 35 to 41 on
the two modes are covered when the modes are built; until then they stand
in `signoff/pending` with the cells. Results name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, with result
   * - 33
     - ngspice drops tc1 and tc2 of the poly body, so every resistor is flat
       over temperature, and the landed design's trimmed box TC on the
       restored model is 57.96 ppm/C at tt, 57.69 at slow and 56.07 at fast.
     - serious
     - `make models` writes a copy of the kit's resistor file with the
       card's coefficient folded into the body equation, every bench and
       deck loads it in place of the kit's file, and the core is re-centred
       (R3 to R5 of 3.3 RU, R0 of 126.55 um, R_L of five 133.2 um bars).
     - tests/test_kit_models.py (one unit through a bench's header at -40,
       27 and 125 C at tt, res high and res low, within 0.5% of the card;
       a header without the resistor include and a kit file without the
       body equation fail), tc rows at every corner, `make bow`, `make
       mismatch`. Met in the whole run of commit ce33275: box TC 2.71,
       2.16 and 3.68 ppm/C at tt, slow and fast; bow 109.9 uV with R3 to
       R5 and 1631.5 uV without (93% removed); design notes 1.50, 1.51 and
       section 4.
   * - 34
     - The 200-sample figures recorded for the matching revision do not
       reproduce on the landed design.
     - serious
     - Every recorded long run names its commit; the tc bench's sweep
       holds its end points to the line through their inner neighbours,
       and prints whether it swept again or replaced points.
     - `make mismatch` on the re-centred design with its commit (design
       notes 4.4); tests/test_tempsweep.py for the end-point check.
   * - 35
     - Turning the buffer on moves V_REF through its input device's gate
       charge.
     - serious
     - An edge of buf_en closes the filter bypass.
     - not built: lazref_buffer in `signoff/pending`.
   * - 36
     - Miller compensation onto the buffer's output gate limits its PSRR at
       1 kHz to about 41 dB.
     - serious
     - Cascode compensation into the NMOS cascode's source.
     - not built: lazref_buffer in `signoff/pending`.
   * - 37
     - The CPU budget in wall minutes on 8 cores allowed 240 core-minutes;
       the landed CI took 193.
     - serious
     - Budget in core-minutes per part; the model bench runs each block
       once, one settled state seeds a bench's operating points at one
       temperature, the code-step window ends 0.5 ms after the 10 ms limit,
       and the cold sweep points have a 1e15 Ohm shunt.
     - `/usr/bin/time -v` of `.ci/run`, recorded in the README with each
       part's time. Not shown: 211.5 core-minutes and 55 min for commit
       ce33275 with a 5-job mismatch run sharing the machine; open in
       `signoff/pending` (ci_budget).
   * - 38
     - The V_BUF error budget added to 0.35%.
     - minor
     - The buffer's offset takes the 0.05% margin.
     - not built: lazref_buffer in `signoff/pending`.
   * - 39
     - Body effect takes most of the buffer tail's headroom.
     - minor
     - The pair in its own p-well tied to the common source.
     - not built: lazref_buffer in `signoff/pending`.
   * - 40
     - The supply budget counted the bias outputs' delivered current but
       not the buffer's.
     - minor
     - The supply row's conditions are stated.
     - not built: lazref_buffer and lazref_bias in `signoff/pending`.
   * - 41
     - The card's tc1 follows the sheet resistance, so a copy with tc1 at
       rs = 2000 would be 1% off at -40 C at the res corners.
     - minor
     - The copy keeps the card's expression.
     - tests/test_kit_models.py at res high and res low: within 0.5% of
       the card at -40, 27 and 125 C.
   * - 42
     - `make typical` fails on a fresh clone, because it does not build the
       extraction.
     - serious
     - `make typical` depends on `models` and `extract`, and `.ci/run`
       runs it before `make test`.
     - `.ci/run` on a clean clone of commit ce33275: make typical in 76 s,
       then make test, exit 0.
   * - 43
     - V_REF overshoots by more than 5% at start-up at a crossing outside
       the project's own set.
     - serious
     - `make startup-grid` runs the start-up bench over the whole grid;
       the release comparator's pair is wider, so the kick ends at the trip
       at 125 C.
     - `make startup-grid` (design notes 4.2): worst overshoot 3.908% and
       worst settling 183.84 us over 60 points (8.78% before the mend);
       project rows startup_overshoot at every corner and
       startup_cold_high (177.97 us). The 160 us margin is open in
       `signoff/pending` (startup_margin).
   * - 44
     - After a supply dip to 0.75 to 1.1 V the core stays off, or V_REF
       returns through R_F C_F.
     - serious
     - Comparator biased from vcas, with a third input.
     - Row startup_dip: 171.84 us at slow (commit d6f7c99);
       `make startup-dip-grid`.
