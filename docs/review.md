# Hoplin review table

Each finding of the plan's design review (rows R1 to R9, from "Hoplin: design review of the plan",
its table) and of its second round (rows S1 and S2, cases found by reading the plan and the
specification), with the test or run that covers it and its state. This is the project's one review
document.

Figures name their run. "Full run" is `signoff run signoff/hoplin.toml` on the schematics (every
block as sg13_lv transistors, with the floorplan wire loads of cells/hoplin.spice: xa and xb
+100 fF, IF pins +150 fF, LO gates +50 fF), made on 2026-12-25 with the circuit of this commit.
"Tests" is `make test` (tests/test_measure.py). Nothing here is extracted yet: the mixer is not
drawn.

| id | finding, in short | covered by | state |
|---|---|---|---|
| R1 | The power-down row could be met by the bench, not the IP, if the reference were gated | pd bench at four corners, reference live from a kit PMOS mirror output, active first then sleep; the planted fault tests/faults/ibias_path_closed_in_pd.patch (MPS gate on VSS) must fail pd_current | done: pd_current 0.029 to 0.756 uA (ff_hot) against 5 uA, full run; the planted fault reads 48.3 to 50.9 uA and fails pd_current (the full run's fault check) |
| R2 | The quad current was an uncontrolled remainder of two large currents | bias bench (project rows bias_i0, bias_m1_margin, bias_sw_vds) at four corners; bias_mm bench (bias_i0_mismatch, bias_m1_margin_mismatch) at tt and ss_cold | partly done: I0 is set by a 1/24 half-circuit replica at M1's Vds; nominal rows met at four corners (I0 1.222 to 1.375 mA, margin 0.104 to 0.241 V, switch Vds 0.208 to 0.328 V, full run). The two mismatch rows are missed and pending (S2); the crossings are not run yet (pending: crossings) |
| R3 | The IIP3 budget left out the quad | two-tone and P1dB on transistors at four corners; model IIP3 | pending: two-tone, model. The current split of the plan is built (2.9 mA a side, bleed 59%, RL 290 ohm); a development deck outside the project read about -1.5 dBm at tt (schematic) on the first circuit, before the bias changes of the design notes' items 9 and 10, which is not a project figure |
| R4 | The held-switch noise at 100 MHz counted the wrong noise | noise bench: F_held from .noise at 1.9 GHz, also printed at 100 MHz, source resistors noiseless with 4kT(290 K)R added, each device's share; tests test_f_held_matched_attenuator_in_ngspice (a resistive attenuator of known noise figure at -40, 27 and 85 C) and test_f_held_units_guard | done: nf_dsb 7.01 to 8.81 dB (ss_hot) against 13 dB, full run; tt: F_held 5.93 dB at 1.9 GHz, 6.59 dB at 100 MHz |
| R5 | The corners missed the worst case of gain, noise and wake-up | every locked row at tt, ss_cold, ss_hot and ff_hot in the full run | done: worst gain 5.24 dB and worst NF 8.81 dB are both at ss_hot |
| R6 | The wake bench would pass a dead or still-settling mixer | tests test_wake_exponential_known_answer (a 400 ns exponential), test_wake_bad_runs_raise (a dead tone and a still-rising ramp, each must fail; also a short run and a low final gain), test_wake_late_dip_counts, test_wake_loud_sleeping_period_raises; the wake bench runs 2.1 us after the edge | done: wake 0.10 to 0.15 us (ss_cold), full run |
| R7 | The precharge was an open-loop timed boost, tried after one long sleep | hoplin_wake: the pulse bypasses Rb and the LO-bias resistors onto the replica's own nodes (it seeks a level, dumps no charge), PD high holds pre low; duty bench | partly done: the level-seeking precharge is built and the wake and startup benches pass at four corners; the duty bench (sleeps of 20, 100, 300 ns and long, PD re-asserted in the pulse) is not built (pending: duty) |
| R8 | Once drawn, the model's block runs saw no extracted block | model bench on the drawn mixer's extracted netlist; a layout fault adding about 100 fF on xa | pending: layout, drawn, model, layout-fault |
| R9 | No room to re-close rows after extraction | a green run of the padded schematic at four corners before layout: gain >= 4.5 dB and NF <= 11.5 dB at the worst corner | done: full run on the padded schematics, worst gain 5.24 dB and worst NF 8.81 dB (both ss_hot) |
| S1 | On the extracted mixer the noise bench could lose its hold on the quad and still pass: a source tied to a net name that extraction dropped creates a new node, the quad stays balanced, and A_eff cancels in F_held x (A_eff/Gc)^2/2, leaving about 5 dB however noisy the RF pair | hoplin/measure.py nf_dsb fails unless A_eff > Gc (test_nf_dsb_arithmetic: A_eff equal to and below Gc raise); the noise bench prints a_eff and gc; the layout must label the gate nets with the names the bench holds | measurement part done (tt: A_eff 3.51 against Gc 1.97, full run); the layout labels are not built yet (pending: layout, which names them) |
| S2 | No bench checked I0 under mismatch, though the headroom budget relies on it: the replica is a small device and its Vt error reaches M1 times Gm | bias_mm bench: 24 fixed-seed mismatch samples at tt and ss_cold, rows bias_i0_mismatch (I0 within 1.09 to 1.47 mA at 3 sigma) and bias_m1_margin_mismatch (at least 0.1 V at mean - 3 sigma) | still open, listed: the case held (first run 0.943 to 1.352 mA at ss_cold). After three recorded attempts (design notes, items 9 to 11) I0 reads 1.076 to 1.521 mA at tt and 1.018 to 1.429 mA at ss_cold; M1's margin 0.135 V at tt (met) and 0.072 V at ss_cold (missed) |

Hoplin has no logic, so the specification's planted fault "in any logic" has nothing to act on.
