=======================================================
Lazref 600 mV curvature-compensated reference datasheet
=======================================================

1. Description
==============

Lazref is a 600 mV current-mode bandgap reference with production trim for
SKY130, the quiet reference of the LDO and buck error amplifiers of a
power-management chip. It runs from 1.62 to 1.98 V over -40 to 125 C and
draws about 30 uA.

A Banba core sums a PTAT current (V_T ln 8 / R0) and a CTAT current
(V_EB / R1) into I_REF. Two equal curvature transistors, Q2 and Q3, run at
the flat M0 current, and the difference of their V_EB from that of the
PTAT-biased Q1 drives a current I_NL through R3 and R4 into the core, which
cancels the V_T ln(T/Tr) curvature. A1 and A2 copy I_NL into the curvature
branch, so Q2 and Q3 see the M0 current alone. A cascoded PMOS mirror with a
5-bit binary trim copies I_REF into R_L, made of the same poly unit as R1 and
R2, so V_REF depends on resistor ratios. An RC filter after R_L (R_F 32 MOhm,
C_F 51 pF) sets the output noise, and a start-up circuit releases the core
once Q1 conducts and holds the output at vss until the core has settled.

The block diagram is shown below.

.. code-block:: text

     vdd ──┬────────────────┬─────────────────────────────┬──────────────────┐
           │                │                             │                  │
     ┌─────┴──────┐  vg  ┌──┴───────────────────────┐ vg  │  ┌───────────────┴──┐
     │ start-up   ├─────►│ lazref_core (drawn)      ├─────┼─►│ lazref_trim      │
     │ release on │◄─────┤ Q0 x32, Q1 Q2 Q3 x4 each │ vcas│  │ 5 binary units   │
     │ R0 drop,   │ r0   │ R0..R5, R_L              ├─────┼─►│ into vl          │
     │ hold and   │ sense│ M0..M8 with cascodes     │ vl  │  │ R_F  vl -> vref  ├──► vref
     │ bypass     ├─byp──┼──────────────────────────┼─────┼─►│ C_F  vref -> vss │
     │ timers     ├─hold─┼──────────────────────────┼─────┼─►│ bypass, hold     │
     └────────────┘      └──┬─────────┬─────────┬───┘     │  └──────▲───────────┘
                            │ c,d,e,f │         │  lazref_divider:   trim[4:0]
                       A0: b,a→vg  A1: e,c→vn  A2: f,a→vf   taps, vcas, loop caps

2. Pins
=======

The pins of the top level, `lazref` in `spice/lazref.spice`, are given in
the next table.

========== ========= ===================================================
Pin        Direction Description
========== ========= ===================================================
vdd        supply    1.62 to 1.98 V
vss        supply    ground, also the PNP collectors and the substrate
vref       output    600 mV after trim, for a gate input (section 6)
trim0..4   input     trim code from logic on vdd, trim0 the LSB, high
                     turns a unit on
========== ========= ===================================================

The trim logic, `rtl/lazref_trim_calc.sv`, has the ports given in the next
table. It is clocked by the tester's clock.

=============== ========= ==============================================
Port            Direction Description
=============== ========= ==============================================
clk             input     20 ns clock (50 MHz) or slower
rst_n           input     asynchronous reset, low active
start           input     one-cycle pulse that takes reading and parity
reading[15:0]   input     V_REF at code 16 and 27 C in units of 10 uV
parity          input     even parity over reading
code[4:0]       output    registered code, 16 after reset
valid           output    the code is good
fail            output    parity error, or no code within 0.20%
busy            output    a search runs (33 cycles after start)
=============== ========= ==============================================

3. Electrical characteristics
=============================

Trim is applied before every row but start-up. Unless a row names another
source, every figure comes from the whole circuit on transistors with the
core extracted from its layout (capacitance only, parallel fingers merged)
and the other blocks on their schematics with junction areas and estimated
wire loads, in the whole sign-off run of this revision (`make test` in
`.ci/run` on a clean clone). Corner
tt is 1.8 V and 27 C, slow is ss at 1.62 V and -40 C with high resistors and
capacitors, and fast is ff at 1.98 V and 125 C with low ones. The figures
are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 30 16 12 12 12 18

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - Untrimmed V_REF at code 16 (function)
     - 570 to 630 mV
     - 601.91 mV
     - 602.35 mV
     - 601.07 mV
     - extracted
   * - Trimmed V_REF at 27 C (vref)
     - 598.2 to 601.8 mV
     - 599.85 mV
     - 600.39 mV
     - 599.40 mV
     - extracted
   * - Trimmed V_REF over 20 mismatch samples (vref_mismatch)
     - 598.2 to 601.8 mV
     - 598.89 to 600.90 mV
     -
     -
     - extracted
   * - Box temperature coefficient, -40 to 125 C (tc)
     - at most 25 ppm/C
     - 2.71 ppm/C
     - 2.16 ppm/C
     - 3.68 ppm/C
     - extracted
   * - Worst box TC of 20 mismatch samples (tc_mismatch)
     - at most 60 ppm/C
     - 27.86 ppm/C
     -
     -
     - extracted
   * - Noise at 1 kHz into 10 pF (noise_1k)
     - at most 500 nV/rtHz
     - 144.2 nV/rtHz
     - 102.5 nV/rtHz
     -
     - extracted, .noise
   * - Integrated noise, 10 Hz to 100 kHz (stretch)
     - at most 150 uVrms
     - 44.1 uVrms
     - 44.5 uVrms
     -
     - extracted, .noise
   * - PSRR at 1 kHz (psrr_1k)
     - at least 45 dB
     - 83.7 dB
     - 69.6 dB
     - 84.2 dB
     - extracted
   * - Supply current at 27 C (supply_current)
     - at most 50 uA
     - 30.2 uA
     -
     -
     - extracted
   * - Start-up to 1% after a 10 us ramp, -40, 27 and 125 C (startup)
     - at most 200 us
     - 89.5 to 141.3 us
     - up to 175.2 us
     - up to 112.3 us
     - extracted
   * - Start-up circuit current once the core runs (startup_idle)
     - at most 50 nA
     - 29.9 nA
     - 25.5 nA
     - 38.6 nA
     - extracted
   * - Phase margin of the A0, A1 and A2 loops (stability)
     - at least 45 deg
     - 65.3, 116.6, 112.8 deg
     - 54.7, 115.2, 110.8 deg
     - 75.8, 118.2, 117.0 deg
     - extracted
   * - Settling within 0.1% after a code change at 27 C, 16 to 15, 0, 31 and 17 (code_step rows)
     - at most 10 ms
     - 0.032, 0.067, 0.065, 0.044 ms
     - 0.087, 0.086, 0.055 ms (to 0, 31, 17)
     - 0.053, 0.051, 0.036 ms (to 0, 31, 17)
     - extracted
   * - Model against transistors, -40 to 125 C (model)
     - at most 1 mV
     - 0.175 mV
     - 0.209 mV
     - 0.142 mV
     - model against extracted

Every row is met. The figures above come from the whole sign-off run of
commit d6f7c99. The poly resistor keeps its temperature coefficient in every
simulation: the kit's res_xhigh_po body is a resistor whose value is an
equation of its own voltage, ngspice drops the tc1 and tc2 of its card for
such a resistor, and the project's copy of the kit's resistor file puts the
card's (1 + tc1 dT + tc2 dT^2) back into the equation (README, section 3).
The kit's two model sets differ in that coefficient: the older body model
gives tc1 = -1.47e-3 without the sheet term, and with it the trimmed V_REF
of this design has a box TC of 25.91 ppm/C at tt (slope -25.9 ppm/C,
`make older-card`, commit e18f285). The design is centred on the card that
the sign-off loads. The stretch TC of 10 ppm/C is met at every corner.
Over 200 mismatch samples at tt (`make mismatch` on commit 1bd967e,
before the start-up change of design notes 1.57; design notes 4.4) the
trimmed V_REF at 27 C has a mean of 599.866 mV and a sigma of 0.618 mV with
no sample outside 600 mV +-0.3%, and the end-to-end slope has a sigma of
12.28 ppm/C; 8 samples stopped in the bench before giving a figure.

The trim logic and its flow are judged by the rows in the next table
(`signoff sim signoff/lazref.toml trim_logic flow`, no process corner).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Row
     - Limit
     - Figure
   * - Testbench failures (trim_logic)
     - 0
     - 0
   * - Cases checked (trim_logic_checks)
     - at least 6
     - 22
   * - Outputs with an unknown bit after reset (trim_logic_reset)
     - 0
     - 0
   * - Setup slack, ss_100C_1v60 and ff_n40C_1v95, 20 ns
     - at least 0
     - 4.545 and 12.717 ns
   * - Hold slack, ss_100C_1v60 and ff_n40C_1v95
     - at least 0
     - 0.090 and 0.246 ns
   * - Timing derate applied
     - at least 5%
     - 5.00%
   * - Detailed-route violations
     - 0
     - 0

4. Typical performance curves
=============================

Each curve comes from `signoff sim` on the whole circuit with the extracted
core (`make plots`), except the sweep of every code, which comes from the
model (`make sweeps`). The pictures of V_REF against temperature, noise,
PSRR and start-up were made by `make plots` on commit 290978c; the sweep of
every code was not remade on this revision and comes from the model of the
revision before the restored resistor.

.. figure:: lazref_vref_temperature.png

   Trimmed V_REF against temperature at the three corners.

.. figure:: model_vref_codes.png

   V_REF of every trim code against temperature, model at each corner.

.. figure:: lazref_noise.png

   Output noise density into 10 pF at tt and slow.

.. figure:: lazref_psrr.png

   Supply rejection against frequency at the three corners.

.. figure:: lazref_startup.png

   V_REF after a 10 us supply ramp at tt, -40, 27 and 125 C, untrimmed.

5. Trim
=======

5.1 Law
-------

The output current is I_OUT = I_REF (284 + code) / 300. M8 carries 284/300
of I_REF and the units carry 1, 2, 4, 8 and 16 three-hundredths, so code 16
is nominal and one step is 0.33%. Readings at code 16 from 570.29 to
635.07 mV trim to within 0.20% by the law. The fail threshold of 0.20%
leaves room for the units' own error (budget 0.08%) inside the
specification's 0.3%. Every unit is built of the core's mirror finger (W 1,
two L 20 in series), and over 200 draws of the kit's mismatch at tt the
error at the major carry (code 16 to 15) has a sigma of 0.095 LSB (design
notes 3.3). The units measured in the model's mirror run at tt
(`signoff sim signoff/lazref.toml model --corner tt`) are 0.986, 1.976,
4.006, 8.010 and 16.016 LSB, and M8 is 284.015 LSB.

5.2 Procedure
-------------

The tester reads V_REF at code 16 and 27 C, sends the reading in units of
10 uV with even parity and pulses start. After 33 clock cycles the logic
asserts valid with the code, or fail. A tie keeps the lower code. The code
is applied to trim0..4, and V_REF must be read again no sooner than 10 ms
later. An edge of any trim bit closes the start-up bypass across R_F again
for about 200 us, so C_F follows the new code through R_L, and every move
settles within 0.1% in well under the wait (rows code_step, code_step_down,
code_step_up and code_step_lsb in section 3).

`make trim CORNER=c SAMPLE=k` runs the procedure on a simulated die of the
extracted core (`sweeps/trim.toml`): it reads V_REF at code 16, computes the
code with the RTL in Icarus, applies it in one transient, waits 10 ms and
verifies. SAMPLE=0 is the die without mismatch, and SAMPLE=k is mismatch
sample k of the sign-off draw. It exits non-zero when the logic raises fail
or the verify reading lies outside 600 mV +-0.3%. The runs in the next
table were recorded on the revision before the matching revision (design
notes 1.42), except the first row, which is this revision's (commit
00b140f); the 200-sample run of design notes section 4.4 gives this
revision's trimmed V_REF at 27 C over mismatch.

=========================== ========== ==== =========== =========
Command                     Reading    Code Verify      Settling
=========================== ========== ==== =========== =========
make trim CORNER=tt         601.932 mV 15   599.846 mV  0.031 ms
make trim SAMPLE=1          608.193 mV 12   600.110 mV  5.17 ms
make trim SAMPLE=2          597.477 mV 17   599.519 mV  2.44 ms
make trim CORNER=slow       599.579 mV 16   599.579 mV  no step
make trim CORNER=fast       599.059 mV 16   599.059 mV  no step
=========================== ========== ==== =========== =========

Over dies 1 to 32 at tt (`make trim SAMPLE=32`), 31 verified from 598.949
to 601.007 mV and die 32, which reads 569.336 mV at code 16, was refused by
the logic as it must be.

6. Output resistance and load
=============================

V_REF is the voltage of R_L seen through R_F, so at DC its source resistance
is R_F plus R_L, 32.2 MOhm at tt (27.4 MOhm at fast, 37.0 MOhm at slow, from
the model's resistor runs). A current drawn by the load moves V_REF by
32 uV per pA at tt, so a load that leaks 10 pA costs 0.32 mV (0.05%) and
20 pA costs 0.1%. The pin is meant for a MOS gate. The output's own bypass
switch draws 7.6 pA from vref at 125 C through its junction, and a PMOS of
the same size across R_F returns 1.0 to 1.04 times that from 80 to 125 C
(design notes 1.43), so the bend it caused is below 10 uV at every corner
(leakage_bend row). A load that leaks more than about 5 pA at 125 C adds
more than 0.16 mV there, which must be budgeted against the accuracy and TC
rows, or the output must be buffered. Capacitance on vref adds to
C_F and slows the settling after a code change and at start-up.

7. Start-up
===========

At power-up the start-up circuit pulls vg down with about 4 uA until the
drop across R0 shows that Q1 conducts (design notes 1.44 to 1.47). It holds
vl, and vref through the closed bypass, at vss for an RC delay of 35 us at
tt (21 us at fast and 52 us at slow, the model bench's start-up leaf runs
in the whole sign-off run named in section 3)
after that release, so the surplus of the output leg while vg is pulled
down never reaches C_F. C_F then charges through R_L, with a time constant
of 14.4 us at tt (8.8 us at fast and 21.6 us at slow, R_L and C_F from the
same runs), and the bypass opens at least 160 us later, once V_REF has
settled. The start-up times after a 10 us supply ramp, and the start-up
circuit's current once the core runs, are the startup and startup_idle rows
of section 3. The peak of V_REF above its final value in those runs is at
most 0.52% (fast, 125 C, project row startup_overshoot).

The release comparator is biased from the cascode bias, which is present
whenever the supply is, and its output follows the drop across R0. A
supply dip that stops the core therefore turns the kick on again, and hold
rises and empties the bypass timer and the code-change timer, so the whole
sequence runs again when the supply returns; a dip that leaves the core
running is ridden through. In the project row startup_dip, vdd falls from
the running state in 5 us to 0.75, 0.9 and 1.1 V, stays there 20 us and
returns in 10 us, with 100 pF at the supply pin, the trim pins driven by
inverters on vdd and V_REF into 10 pF and an amplifier's input gate. V_REF
is back within 1% of its final value 100.6 to 135.3 us after the start of
the return at tt, 171.8 us at slow and 106.1 us at fast (the worst of the
three levels, each at -40 C, in the whole sign-off run named in section
3).

8. Model
========

8.1 Equations
-------------

`model/lazref_model.sv` is a real-number SystemVerilog model for Icarus. Its
DC part solves the core's equations by fixed-point iteration:

.. code-block:: text

   V_B  = V_A + V_A0(T, VDD) / k
   I_Q0 R0 + V_EB0(T, I_Q0 / 32) = V_B
   I    = I_Q0 + V_B / R2 - (V_D - V_B) / R4
   I_Q1 = I + (V_C - V_A) / R3 - V_A / R1,         V_A = V_EB1(T, I_Q1)
   I_M4 = (V_E - V_F) / R5 + V_E / R_D
   I_Q2 = I + I_M4 - (V_C - V_A) / R3 - V_C / R_D, V_C = V_EB2(T, I_Q2)
   V_E  = V_C + V_A1 / k,   V_F = V_A + V_A2 / k
   V_L  = R_L (I (M8 + sum of the units on) + I_leak,vl + I_leak,vref)
   V_REF = V_L + R_F I_leak,vref

Each V_EB law is V_G - (V_G - V_R) T/Tr - eta V_T ln(T/Tr) + c (T/Tr - 1)^2
at the device's 27 C current, plus n V_T ln(I / I_ref) off that current.
Each amplifier's input error is a quadratic in temperature plus a supply
term. Every resistor, and the mirror ratio, drifts as
R (1 + TC1 dT + TC2 dT^2) about 27 C, and leakage grows exponentially
towards 125 C. After a supply ramp, V_REF stays at vss for the
hold delay and then rises with the time constant R_L (C_F + load). A
supply that falls below 99% of its value restarts this sequence.

8.2 Parameters
--------------

The bench `model` (`benches/model.py`) fits every parameter at the corner
being judged from short runs of the blocks, and no parameter from the
whole-circuit sweep it is then compared with. The block runs are given in the
next table.

========================= =================================================
Block run                 Parameters
========================= =================================================
PNP grid and trajectories V_EB laws of Q1, one Q0 unit and Q2 along their
                          currents, n
lazref_core resistors     R0 to R5, R_L and the tap ratio at the core's node
                          voltages, each with its TC1 and TC2; R_D of
                          lazref_divider, R_F of lazref_trim
lazref_core mirrors and   gate voltages, M8 and unit ratios, their drift and
lazref_trim               supply term, leakage into vl and vref, DC load of
                          the gate nets
lazref_ota_a0 and         input error of A0 (its own cell), A1 and A2 at
lazref_ota                their tap common mode, output voltage and
                          gate-net load, with a 27 C point 50 mV higher
lazref_startup alone      hold delay after release
lazref_trim, AC           C_F
========================= =================================================

Each block runs once on a 15 C grid, the resistors at node voltages from
the PNP laws and the others at the operating point of a first model. The
bench then trims the whole circuit, sweeps it
from -40 to 125 C on transistors, evaluates the model at the same code and
temperatures, and prints max_error_mv, with the error at codes 0 and 31 at
27 C and the model's start-up time. The residual of each corner is printed
in the run's log every 5 C. The figures of `signoff sim signoff/lazref.toml
model` at each corner, in the whole sign-off run of commit d6f7c99, are
given in the next table.

============================= ========= ========= =========
Figure                        tt        slow      fast
============================= ========= ========= =========
max error, -40 to 125 C       0.175 mV  0.209 mV  0.142 mV
mean error                    -0.012 mV -0.017 mV -0.012 mV
error at code 0, 27 C         0.035 mV  0.036 mV  0.026 mV
error at code 31, 27 C        0.053 mV  0.057 mV  0.044 mV
start-up to 1% (model)        110.9 us  160.8 us  71.6 us
recovery after a dip (model)  110.9 us  160.8 us  71.6 us
============================= ========= ========= =========

The supply term is not compared by a row. At tt the model, with the
parameters of the last `make sweeps` run (the revision before the restored
resistor, not rerun on this one), moved by 0.125 mV from 1.62 to 1.8 V and
by 0.125 mV from 1.8 to 1.98 V (0.69 mV/V, a rejection of 63 dB at DC).

The model takes the core's release to be the moment the supply reaches 99%
of its value, so its start-up time leaves out the core's own start (the
model gives 110.9 us at tt, the transistors 89.5 to 141.3 us). It restarts on
every dip below that level, while the circuit rides through the dips that
leave its core running, so for those the model gives the worst case.

8.3 Use
-------

The model has the ports vdd, temp_c (real), trim[4:0] and vref (real), with
its parameters as SystemVerilog parameters. Its tasks dc_output and
operating_point give the DC value and the core's operating point directly.
`model/lazref_model_tb.sv` evaluates a list of supply, temperature and code
points (+points=FILE) or a supply ramp (+ramp_us, +stop_us, +vdd, +temp),
to which +dip_level, +dip_at_us, +dip_fall_us, +dip_hold_us and
+dip_rise_us add a supply dip.
`make sweeps` runs the model bench at the three corners and writes
`doc/model_sweeps.csv` (V_REF in mV of every code at every 5 C) and the
code sweep picture of section 4.

9. Drawn core
=============

The core is drawn by `layout/lazref_core.py` (klayout.db). Its bounding box
is 348.1 x 728.5 um, 253,568 um2. It holds the PNP array (Q0 of 32 units,
Q1, Q2 and Q3 of four each) in common centroid with a ring of dummies, R0
to R5 and R_L as interleaved units with R2 the mirror image of R1, and M0
to M8 in common-centroid rows with dummy fingers. It has zero DRC errors in
the KLayout and Magic decks and matches its schematic in LVS
(`signoff/lazref_core.toml`). The wiring of R1 and R2's sections differs by
at most 1.44 Ohm (the upper sections, 156.08 and 154.65 Ohm).

.. figure:: lazref_core_layout.png

   Drawn core.
