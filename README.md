# Lazref

Lazref is a 600 mV curvature-compensated current-mode bandgap reference with
production trim for SKY130. It is the quiet reference for the LDO and buck
error amplifiers of a power-management chip, and runs from 1.62 to 1.98 V over
-40 to 125 C. A Banba core sums a PTAT and a CTAT current, and a split
nonlinear-compensation branch (Q2 and Q3, held by A1 and A2) removes the
V_T ln(T/Tr) curvature. A cascoded PMOS mirror with a 5-bit trim copies the
sum into R_L, made of the same poly unit as R1 and R2, and an RC filter after
R_L sets the output noise. The core (PNP array, R0 to R5, R_L and the
mirrors M0 to M8) is drawn by a klayout.db script and every whole-circuit row
runs on its extraction. The amplifiers, start-up, trim units, tap dividers
and output filter are schematics. The trim code is computed by a small
SystemVerilog block, and a real-number SystemVerilog model, fitted at each
corner from runs of the blocks, gives V_REF against temperature, supply,
code and start-up. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

Every simulation loads the kit's poly resistor with its temperature
coefficient restored. The kit's res_xhigh_po body is a resistor whose value
is an equation of its own voltage, and ngspice drops the tc1 and tc2 of its
model card for such a resistor, so the kit's file as it stands simulates a
resistor that is flat over temperature (the kit tracker's issue "ngspice
does not apply tc1, tc2 to resistors with equation for r"). `make models`
writes a copy of the kit's resistor file into `build/models` with the card's
own (1 + tc1 dT + tc2 dT^2) folded into the body equation, and every bench
and deck loads that copy in place of the kit's file (section 3).

## 1. Block diagram

The signal flow is shown below.

```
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
```

At power-up the start-up circuit pulls vg down until the drop across R0
shows that Q1 conducts. It holds vl, and vref through the closed bypass, at
vss until an RC delay after that release, so the output leg's surplus never
reaches C_F. C_F then charges through R_L with R_F bypassed, and the bypass
opens at least 160 us later, once V_REF has settled. The release
comparator is biased from the cascode bias, which is present whenever the
supply is, so a supply dip that stops the core pulls its output low again
and the whole sequence runs again when the supply returns.

## 2. Results

The table below gives each row with its figure from the whole sign-off run
of this revision (`make test`, which runs every configuration in `signoff/`),
`.ci/run` on a clean clone of commit d6f7c99 with an empty HOME. That run
ended SIGNOFF PASS for all three configurations. Unless the source says schematic, every figure comes from the
whole circuit with the core extracted from its layout (capacitance only,
parallel fingers merged) and the other blocks on their schematics,
simulated with junction areas and estimated wire loads, and every
simulation loads the poly resistor with its temperature coefficient
restored (`make models`). The noise figures come from .noise with the poly
bodies' thermal noise added by the bench. Corner tt is 1.8 V and 27 C, slow
is ss at 1.62 V and -40 C with high resistors and capacitors, fast is ff at
1.98 V and 125 C with low ones.

| row | limit | tt | worst corner | source |
|---|---|---|---|---|
| core_function, untrimmed V_REF at code 16 | 570 to 630 mV | 601.91 mV | 602.35 mV (slow) | extracted, lazref_core.toml |
| function_typical, untrimmed V_REF at code 16 | 570 to 630 mV | 601.91 mV | tt | extracted |
| function, untrimmed V_REF at code 16 | 570 to 630 mV | 601.91 mV | 602.35 mV (slow) | extracted |
| vref, trimmed V_REF at 27 C | 598.2 to 601.8 mV | 599.85 mV | 599.40 mV (fast) | extracted |
| vref_mismatch, 20 samples at tt | 598.2 to 601.8 mV | 598.89 to 600.90 mV | | extracted |
| tc, box method, -40 to 125 C | at most 25 ppm/C | 2.71 ppm/C | 3.68 ppm/C (fast) | extracted |
| tc_mismatch, 20 samples at tt | at most 60 ppm/C | 3.40 to 27.86 ppm/C | | extracted |
| tc_stretch (stretch) | at most 10 ppm/C | 2.71 ppm/C | | extracted |
| noise_1k into 10 pF | at most 500 nV/rtHz | 144.2 nV/rtHz | 144.2 nV/rtHz (tt) | extracted, .noise |
| noise_1k_schematic into 10 pF | at most 500 nV/rtHz | 144.2 nV/rtHz | 144.2 nV/rtHz (tt) | schematic, .noise |
| noise_integrated, 10 Hz to 100 kHz (stretch) | at most 150 uVrms | 44.1 uVrms | 44.5 uVrms (slow) | extracted, .noise |
| psrr_1k | at least 45 dB | 83.7 dB | 69.6 dB (slow) | extracted |
| supply_current | at most 50 uA | 30.2 uA | | extracted |
| startup, 1% after a 10 us ramp | at most 200 us | 89.5 to 141.3 us | 175.2 us (slow, -40 C) | extracted |
| startup_idle | at most 50 nA | 29.9 nA | 38.6 nA (fast) | extracted |
| stability_a0, phase margin | at least 45 deg | 65.3 deg | 54.7 deg (slow) | extracted |
| stability_a1, phase margin | at least 45 deg | 116.6 deg | 115.2 deg (slow) | extracted |
| stability_a2, phase margin | at least 45 deg | 112.8 deg | 110.8 deg (slow) | extracted |
| model, model against transistors, -40 to 125 C | at most 1 mV | 0.175 mV | 0.209 mV (slow) | model against extracted |
| trim_logic, testbench failures | 0 | 0 | | Icarus, RTL |
| trim_logic_checks, cases checked | at least 6 | 22 | | Icarus, RTL |
| trim_logic_reset, unknown output bits after reset | 0 | 0 | | Icarus, RTL |
| flow_setup_slow, flow_setup_fast, 20 ns clock | at least 0 ns | | 4.545 ns (slow) | OpenROAD flow, sky130hd |
| flow_hold_slow, flow_hold_fast | at least 0 ns | | 0.090 ns (slow) | OpenROAD flow, sky130hd |
| flow_derate | at least 5% | 5.00% | | OpenROAD flow |
| flow_route, detailed-route violations | 0 | 0 | | OpenROAD flow |

The project's own rows are given in the next table, from the same run.

| row | limit | tt | worst corner | source |
|---|---|---|---|---|
| startup_overshoot, peak above final | at most 5% | 0.000 to 0.068% | 0.522% (fast, 125 C) | extracted |
| startup_cold_high, slow at 1.98 V and -40 C | at most 200 us | | 178.0 us (slow) | extracted |
| startup_offset, adverse A0 and release offsets | at most 200 us | 92.4 to 143.3 us | 161.5 us (slow, -40 C) | extracted |
| startup_offset_overshoot | at most 5% | 0.000 to 0.642% | 1.541% (fast, 27 C) | extracted |
| startup_dip, 1% after a dip to 0.75, 0.9 and 1.1 V | at most 200 us | 100.6 to 135.3 us | 171.8 us (slow, -40 C) | extracted |
| code_step, 0.1% after code 16 to 15 | at most 10 ms | 0.032 ms | | extracted |
| code_step_down, 16 to 0, at 27 C | at most 10 ms | 0.067 ms | 0.087 ms (slow) | extracted |
| code_step_up, 16 to 31, at 27 C | at most 10 ms | 0.065 ms | 0.086 ms (slow) | extracted |
| code_step_lsb, 16 to 17, at 27 C | at most 10 ms | 0.044 ms | 0.055 ms (slow) | extracted |
| amp_margin, least output margin of A0 to A2 | at least 50 mV | 338.0 mV | 109.2 mV (slow) | extracted |
| leakage_bend, V_REF at 125 C against its 60 to 90 C line | -50 to 50 uV | 3.56 uV | -3.92 uV (slow) | extracted |
| stability_a1_cold_high, A1 at 1.98 V and -40 C | at least 45 deg | | 111.8 deg (fast) | extracted |

The startup rows run at -40, 27 and 125 C at every corner, and the tt column
gives the range of the three. The drawn core has zero DRC errors in the
KLayout and Magic decks and matches its schematic in LVS
(`signoff/lazref_core.toml` ends SIGNOFF PASS). The planted faults are
caught: the layout fault by LVS, the start-up fault by startup_overshoot,
the divider fault (one unit short in D's divider) by the model row, and the
logic fault (a tie that keeps the higher code) by the trim logic bench.
Every row is met. `signoff/pending` holds the two modes that the
specification names for later, the start-up margin against the plan's
160 us, the CI budget, and the mismatch budget: over 200 samples at tt on
the extracted core the slope sigma is 12.28 ppm/C against 18 and none of
the 192 samples that finished exceeds 60 ppm/C, but 8 samples stopped in
the bench before giving a figure (design notes 4.4).

The time of each part of that run is given in the next table, from the
part times that `.ci/run` and the Makefile print. The supply-dip grid of
`make startup-dip-grid` ran beside it in 8 jobs at nice 19, so the machine
was oversubscribed.

| part | wall time |
|---|---|
| make typical (models, layout, extraction, function at tt) | 173 s |
| tests (pytest, 543 tests) | 43 s |
| signoff/lazref_core.toml | 267 s |
| signoff/lazref.toml, of which its three faults 1270 s | 5620 s |
| signoff/lazref_schematic.toml | 175 s |
| whole `.ci/run` | 1 h 44 min 55 s |

`/usr/bin/time -v` gave 37,442 s of user and 173 s of system time, 626.9
core-minutes, against the budget of 150 core-minutes and 30 minutes of wall
time on 8 cores (Lazref architecture, section 4). signoff/lazref_core.toml,
whose core and benches did not change, took 267 s against 69 s in the run
before (commit ce33275), which points at the shared machine more than at
the new startup_dip row. Neither figure shows the budget, and the item
stands in `signoff/pending`.

## 3. Set-up

`signoff`, the project's sign-off command, must be on the PATH, with ngspice,
Icarus Verilog, Magic, netgen, KLayout, OpenROAD and Yosys, the SKY130 kit in
`$PDK_ROOT` and OpenROAD-flow-scripts in `$FLOW_HOME`.
Only a run whose last line is SIGNOFF PASS is signed off. Open items, each
with its figure and reason, are listed in `signoff/pending`, which CI prints.
The layout script imports the `klayout` package and the plot scripts
`matplotlib`, both from PyPI (`requirements.txt`).

`make models` (a step of every target that simulates) writes
`build/models/models_resistors.spice`, the kit's resistor file with the
poly body's coefficient restored, and `build/models/sky130.lib.spice`, the
kit's library that includes it. ngspice keeps the first definition of a
subcircuit, so the copy must stand in place of the kit's file, not after
it. The command benches rewrite the sign-off command's header with the copy
in place of the kit's include (`models_header.spice` in each run folder,
`lazref/bench.py`), and the decks under `benches/` load the library copy.
A header without the kit's resistor include, or a kit file whose body
equation is not found, stops the bench with an error.

Two commands do the set-up on a fresh machine. The first runs the whole
circuit at the typical corner and prints V_REF and the supply current. The
second draws and extracts the core, passes the measurement, trim, layout
and netlist tests, and runs every configuration in `signoff/` whole.

```
make typical
make test
```

The three configurations are given in the next table.

| configuration | kind | what it judges |
|---|---|---|
| `signoff/lazref_core.toml` | analog | the drawn core: DRC (KLayout and Magic), LVS, and core_function at three corners with the extracted core; the layout fault |
| `signoff/lazref.toml` | models | every row of the specification and the project rows, whole circuit with the extracted core; the model against it; the trim logic's testbench and its OpenROAD flow; the two circuit faults and the logic fault |
| `signoff/lazref_schematic.toml` | models | noise_1k_schematic, the noise row with the core on its schematic |

## 4. Ports

The ports of the top level are given in the next table.

| port      | direction | description                                   |
|-----------|-----------|-----------------------------------------------|
| vdd       | supply    | 1.62 to 1.98 V                                |
| vss       | supply    | ground                                        |
| vref      | output    | 600 mV after trim, for a high-impedance load  |
| trim0..4  | input     | trim code, trim0 is the LSB, high turns a unit on |

The drawn core, `lazref_core`, holds exactly what its layout holds, so its
ports are the nets that its neighbours need. They are given in the next
table.

| port            | connects to                                          |
|-----------------|------------------------------------------------------|
| vdd, vss        | supplies; vss is also the PNP collectors and the substrate |
| vg              | gate of M0 to M3 and M8, from A0                     |
| vn, vf          | gates of M4 to M6 and of M7, from A1 and A2          |
| vcas            | gate of every cascode, from the bias in lazref_divider |
| a, r0_top       | nodes A and B of the core (Q1 and R0 top)            |
| r0_bottom       | Q0 emitters, for the start-up's R0 drop              |
| c, d, e, f      | nodes of the curvature branch, to their tap dividers |
| a_tap, b_tap    | 3/8 taps of R1 and R2, to A0 and A2                  |
| vl              | R_L node, to the trim units and R_F                  |

The tap dividers of C, D, E and F, the cascode bias and the three loop
capacitors are a schematic leaf of their own, `lazref_divider`, whose ports
are vdd, vss, vg, vcas, vn, vf, c, d, e, f and the taps c_tap, e_tap and
f_tap. The start-up drives the bypass switch through byp and the output hold
through hold, both in `lazref_trim`.

## 5. Trim and model

The trim law is I_OUT = I_REF (284 + code)/300, so code 16 is nominal and one
step is 0.33%. The production procedure reads V_REF at code 16 and 27 C in
units of 10 uV, computes the code with `rtl/lazref_trim_calc.sv`, applies it
and verifies. The logic fails a reading whose best code leaves more than
0.20% of predicted error, or whose parity is wrong, so valid readings run
from 570.29 to 635.07 mV. The verify reading waits 10 ms after the code
change. An edge of any trim bit closes the bypass across R_F again for
about 200 us, so every move settles within 0.1% in under 0.1 ms (the
code_step rows). `python3 -m lazref.trim READING_MV` gives the code for
a reading, and `make trim CORNER=tt SAMPLE=k` runs the whole procedure on a
simulated die (datasheet section 5). `benches/trim_logic_tb.sv` is the
logic's self-checking testbench, and `flow/` holds the stock OpenROAD flow's
settings for sky130hd, run by `benches/flow.py`.

`model/lazref_model.sv` is the real-number model. The bench `model` fits its
parameters at each corner from short runs of the blocks (PNP, resistors,
mirrors, amplifiers, start-up leaf and filter), then compares it with the
trimmed whole circuit from -40 to 125 C. Its equations, parameters and use
are in the datasheet, section 8.

## 6. Amplifier

A1 and A2 are one PMOS-input folded-cascode amplifier (`spice/lazref_ota.spice`),
and A0 has a cell of its own with the same topology (`spice/lazref_ota_a0.spice`):
an input pair of eight times the area, wider folding sinks, top sources of
sixteen times the area and a tail of about 6 uA. All three take their bias
from vbp, a diode fed by a copy of vg. Their own decks, `benches/ota_tt.sp`,
`ota_ss.sp`, `ota_ff.sp`, `ota_offset.sp` and the `ota_a0_*.sp` set, run with
`ngspice -b` from `benches/`. They are not part of CI. The next table gives
the shared amplifier's figures with 25 pF to vdd, as a follower
(schematic), from the revision before the start-up aids of design notes
1.45 and 1.49; it was not rerun on this one.

| figure | tt | ss, 1.62 V, -40 C | ff, 1.98 V, 125 C |
|---|---|---|---|
| DC gain | 90.4 dB | 88.0 dB | 94.0 dB |
| unity gain | 110 kHz | 119 kHz | 103 kHz |
| phase margin | 70.6 deg | 71.4 deg | 68.1 deg |
| tail V_SD | 722 mV | 288 mV | 1189 mV |
| input capacitance | 1.82 pF | 1.95 pF | 1.82 pF |
| supply current | 2.39 uA | 2.37 uA | 2.40 uA |

The offset deck gives a sigma of 0.34 mV over 20 samples at tt. In the
whole circuit the function bench copies each amplifier into a follower at
its own operating point (bias, supply, temperature and input common mode)
and reads the range of output levels over which it keeps 80 dB. The
distance of each output to the nearer edge of that range is the amp_margin
row.

## 7. Drawn core

`layout/lazref_core.py` writes `build/gds/lazref_core.gds` (`make layout`).
It places the kit's `sky130_fd_pr__rf_pnp_05v5_W3p40L3p40` cell, read from
`$PDK_ROOT` at build time, in two active rows inside a ring of dummies: the
four Q1 units at the centre, four Q2 and four Q3 about the same centroid
(Q3 the mirror image of Q2), and the 32 Q0 units on both sides. R0 to R5
and R_L are one row of 5.73 um res_xhigh_po bars. R1 and R2, 16 sections
each, tapped 7 sections above their feet, interleave about a common centre,
and R2 is the mirror image of R1, jumpers and taps included. Their feet meet
on the divider axis and return to the PNP collectors on a track of their
own. M0 to M3 and M8 (W 1, two L 20 in series per finger) are interleaved
in two common-centroid rows with dummy fingers at both ends, and M4 to M7
follow in rows of their own. Every count and size is in one table at the
top of the script. The core's bounding box is 348.1 x 752.3 um, 261,869
um2 (an aspect ratio of 2.16), 23.85 um taller than before the re-centring
on the restored resistor because R3 to R5 grew to 3.3 units.

![drawn core](doc/lazref_core_layout.png)

The script also writes the wiring resistance of each section of R1 and R2
to `build/gds/lazref_core.wiring.txt`, and `tests/test_layout_wiring.py`
holds each pair of sections within 10 Ohm. The figures of this revision are
given in the next table (Ohm, from the drawn geometry).

| section | R1 | R2 |
|---|---|---|
| feed | 1.449 | 1.449 |
| upper | 156.084 | 154.646 |
| tap | 0.181 | 0.181 |
| lower | 123.369 | 123.284 |
| return | 8.264 | 8.264 |

Magic's extraction (capacitance only) leaves every finger a device of its
own, which ran the whole-circuit benches 6.6 times slower than the
schematic. `make extract` therefore merges the identical parallel fingers of
Magic's netlist into instances of m = mult = N (`layout/merge_fingers.py`),
keeping every extracted capacitor, and every configuration simulates that
netlist. The sign-off command's pex check holds it to the schematic and to
Magic's capacitance. `make plot` redraws the picture above.

## 8. Recorded sweeps

The sweeps below are too long for CI. Each is a make target, and its last
results are recorded in the design notes with the run that made them.

| target | what it runs | record |
|---|---|---|
| `make crossings` | function, stability and startup at six crossings of process, supply, temperature and passives, extracted core | design notes, section 2 |
| `make mismatch` | tc at tt over 200 mismatch samples, with the spread of the mid-code reading, extracted core | design notes, section 3 (earlier revisions 1.29) |
| `make mismatch-shares` | tc at tt over 20 samples with mismatch in one device group at a time, schematic core | design notes, section 3 (earlier revisions 1.29) |
| `make bow` | tc at tt with and without R3 to R5, schematic core; the bow of each | design notes, section 3 |
| `ngspice -b trim_carry.sp` in `benches/` | the trim units' error at the major carry over 200 kit mismatch draws, tt, 27 C | design notes, section 3 |
| `make startup-mismatch` | start-up at -40 C over 20 samples with A0's offset in both signs | design notes 1.32 |
| `make trim CORNER=c SAMPLE=k` | production trim of one simulated die, extracted core | datasheet section 5 |
| `make sweeps` | model V_REF of every code every 5 C at each corner, `doc/model_sweeps.csv` and its picture | datasheet section 8 |
| `make plots` | the datasheet's curves from the whole circuit, extracted core | datasheet section 4 |
| `make startup-grid` | start-up at every crossing of tt, ss, ff, sf and fs, 1.62 and 1.98 V, -40, 27 and 125 C, low and high passives, extracted core | design notes, section 4 |
| `make startup-dip-grid` | recovery from supply dips to 0 to 1.5 V in 0.1 V steps at the same 60 points, extracted core | design notes, section 4 |
| `make older-card` | tc at tt with the coefficient of the kit's older body model (tc1 without its sheet term) | datasheet section 3 |

## 9. Contents

| path                   | content                                          |
|------------------------|--------------------------------------------------|
| spice/                 | one hand-written subcircuit per block            |
| layout/                | core layout script, finger merge, layout picture |
| sweeps/                | configurations of the recorded sweeps            |
| rtl/                   | trim code logic                                  |
| model/                 | real-number model and its point and ramp driver  |
| flow/                  | OpenROAD flow settings and timing script for the trim logic |
| benches/               | command benches run by `signoff`, amplifier decks |
| lazref/                | bench helpers, measurements, trim driver, resistor model copy |
| tests/                 | tests of the measurements, trim driver, layout wiring and netlist tools; planted faults |
| signoff/               | configuration, locked limits copy, pending list  |
| doc/                   | datasheet, its plots, design review findings and design notes |
