# Hoplin review table

Each finding of the plan's design review (rows R1 to R9, from "Hoplin: design review of the plan",
its table), of its second round (rows S1 and S2, cases found by reading the plan and the
specification) and of the review of the first circuit and of the plan for the drawn mixer and the
model (rows L1 to L3 and T1 to T5, from the same document's second table), of its third
section (row C1, the sign-off time; rows F1 to F5, the IF filter, are not built yet: signoff/pending,
row hoplin_gmc) and of its fourth (rows N1 to N4 and N6, the reduced extracted netlist; N5 is the
filter's chain, not built yet), with the test or run that covers it and its state. This is the project's one review document.

Figures name their run:
- "CI run on cdc460c" is .ci/run on a clean clone of commit cdc460c (2026-12-26, empty HOME,
  17.2 minutes on 8 cores, nothing else running): every bench of signoff/hoplin.toml on the
  reduced extracted netlist (build/reduced/hoplin.spice of `make extracted`), the planted faults'
  stage included, and signoff/hoplin_layout.toml on signoff's own extraction.
- "CI run on df7d3da" is `signoff run signoff/hoplin.toml` and `signoff run
  signoff/hoplin_layout.toml` as .ci/run makes them on a clean clone of commit df7d3da (2026-12-25,
  empty HOME, 80.8 minutes on 8 cores), the planted faults' stage included: every bench on the
  netlist that signoff extracts (C only) from the drawn mixer, build/gds/hoplin.gds of
  layout/hoplin.py. Every figure marked "extracted" below is from that run unless a row names
  another.
- "CI run on 5a33037" is the same command on commit 5a33037 (2026-12-25, 80.0 minutes), the
  run before the sign-off-time cuts; design notes, item 35, compares the two.
- "Schematic run" is the same command on the schematics padded with the floorplan wire loads
  (xa and xb +100 fF, IF pins +150 fF, LO gates +50 fF), made on 2026-12-25 at commit b3be262,
  before the mixer was drawn.
- "Tests" is `make test` (tests/).

| id | finding, in short | covered by | state |
|---|---|---|---|
| R1 | The power-down row could be met by the bench, not the IP, if the reference were gated | pd bench at four corners, reference live from a kit PMOS mirror output, active first then sleep; the planted fault tests/faults/ibias_path_closed_in_pd.patch (MPS's gate on VSS, made alike in the schematic and the layout script) must fail pd_current | done: pd_current 0.034 to 0.670 uA (ff_hot) against 5 uA, CI run on df7d3da; the planted fault reads 48.3 to 50.7 uA and fails pd_current at every corner (the same run's fault check); made in the schematic alone it went uncaught on the extracted netlist (design notes, item 25) |
| R2 | The quad current was an uncontrolled remainder of two large currents | bias bench (project rows bias_i0, bias_m1_margin, bias_sw_vds) at four corners; the bias command bench with one mismatch sample a run, as the offset bench (bias_i0_mismatch, bias_m1_margin_mismatch) at tt and ss_cold; crossings (make crossings, outside CI) | partly done: I0 is set by a 1/40 replica at M1's Vds; nominal rows met at four corners, CI run on df7d3da (I0 1.920 to 2.154 mA, margin 0.109 to 0.252 V, switch Vds 0.235 to 0.395 V). The two mismatch rows miss at ss_cold and are pending (S2); on the reduced extracted netlist I0 under mismatch misses at tt too (N1, S2) |
| R3 | The IIP3 budget left out the quad | twotone bench (transistors, four corners; rows twotone_iip3, twotone_iip3_budget, twotone_iip3_budget_tt); the model bench's IIP3 (row iip3) and its own two-tone of the whole mixer at the same corner (row model_iip3_agreement); P1dB and a two-tone sweep at four corners (make records, outside CI) | partly done: the transistors read -0.63 dBm (ss_hot) to +0.20 dBm (tt), CI run on df7d3da: the -4 dBm limit and the -1 dBm budget are met at every corner, the +2 dBm at tt is missed after three attempts (pending). The model's IIP3 meets -4 dBm (worst -0.60 dBm at ss_hot) and is within 0.10 to 0.29 dB of the transistors' own two-tone at every corner (the same run) after a fourth attempt that added the IF load's share and the pair's second-order path (design notes, item 32; the three before read 0.5 to 2.6 dB high). P1dB (make records on 2026-12-25, docs/records.md; extracted, outside CI): -9.53, -10.43, -10.47 and -8.41 dBm at tt, ss_cold, ss_hot and ff_hot, with the two-tone sweep from -40 to -20 dBm a tone (worse side -0.71 to +0.17 dBm) and the model's lines beside it; 100 mismatch samples at ss_hot: gain 4.86 dB mean, 4.67 dB at mean - 3 sigma, IIP3 -0.56 dBm mean, -1.09 dBm at mean - 3 sigma (one level, 3:1 slope assumed) |
| R4 | The held-switch noise at 100 MHz counted the wrong noise | noise bench: F_held from .noise at 1.9 GHz, also printed at 100 MHz, source resistors noiseless with 4kT(290 K)R added; tests test_f_held_matched_attenuator_in_ngspice and test_f_held_units_guard | done: nf_dsb 8.23 to 10.40 dB (ff_hot) against 13 dB, CI run on df7d3da; tt: F_held 6.96 dB at 1.9 GHz, 9.06 dB at 100 MHz, the same run |
| R5 | The corners missed the worst case of gain, noise and wake-up | every locked row at tt, ss_cold, ss_hot and ff_hot in each CI run | done: worst gain 4.03 dB and worst NF 10.40 dB, both at ff_hot since the IIP3 re-trade (bcs load resistors, hot devices), CI run on df7d3da |
| R6 | The wake bench would pass a dead or still-settling mixer | tests test_wake_exponential_known_answer, test_wake_bad_runs_raise, test_wake_late_dip_counts, test_wake_loud_sleeping_period_raises; the wake bench runs 2.0 us after the edge, the specification's least (2.1 us until the sign-off-time cuts, design notes, item 35) | done: wake 0.11 to 0.18 us (ss_cold), CI run on df7d3da |
| R7 | The precharge was an open-loop timed boost, tried after one long sleep | hoplin_wake's level-seeking precharge; duty bench (sleeps of 20, 100, 300 ns and long, PD re-asserted 20 ns into the pulse) with rows duty_wake, duty_sleep, wake_pulse_min, wake_pulse_max at four corners | done: worst wake 0.19 to 0.29 us, worst sleep 1.02 to 1.88 uA (the 20 ns sleep), pulse 45.3 to 86.4 ns, CI run on df7d3da |
| R8 | Once drawn, the model's block runs saw no extracted block | every bench, the model's among them, simulates the drawn mixer's extracted netlist (signoff/hoplin.toml lists the one cell hoplin with its layout); the model bench (benches/model_cmd.py) writes its block runs for $SIGNOFF_NETLIST with the netlist's own net names | done: the model's block runs are on the extracted mixer at four corners (row model_gain). The layout slip tests/cases/r8_xa_plate.patch (xa run out to a plate between VSS plates: 115 fF more on xa, extracted) through the model bench at tt (`signoff sim signoff/hoplin.toml model --corner tt` on the slipped copy, against the CI run on 5a33037): the model's IIP3 moves from +0.00 to -0.07 dBm and its gain from 5.19 to 5.11 dB, while the transistors' two-tone moves from +0.19 to +0.09 dBm and their gain from 5.16 to 5.05 dB; model_gain reads 0.06 dB and the IIP3 agreement 0.16 dB, so the model follows the wiring on xa. With the model before its second-order path (design notes, item 32) the same slip moved the model's IIP3 from +1.65 to +1.33 dBm |
| R9 | No room to re-close rows after extraction | a green run of the padded schematic at four corners before layout: gain >= 4.5 dB and NF <= 11.5 dB at the worst corner (rows conv_gain_budget, nf_budget) | partly done: NF met (10.13 dB worst, schematic run; 10.40 dB extracted); gain met at three corners and missed at ff_hot after three recorded attempts (4.39 dB schematic run, 4.03 dB extracted, CI run on df7d3da; pending: conv_gain_budget). The specification's 3 dB holds at every corner, extracted |
| S1 | On the extracted mixer the noise bench could lose its hold on the quad and still pass | hoplin/measure.py nf_dsb fails unless A_eff > Gc (test_nf_dsb_arithmetic); the noise bench prints held_p, held_n (the held gates less vlb), a_eff and gc; the layout labels the switch gates xquad_glop and xquad_glon, which signoff's deck rewrite names xdut.xquad_glop and _glon | done: on the extracted netlist the held gates read +0.300 and -0.300 V from vlb at every corner, and A_eff 3.40 against Gc 1.81 at tt (3.11 against 1.59 at ff_hot), CI run on df7d3da |
| S2 | No bench checked I0 under mismatch, though the headroom budget relies on it | the offset bench (benches/bias_cmd.py --mismatch; the bias_mm bench until the first extracted run): 24 fixed-seed mismatch samples at tt and ss_cold, rows bias_i0_mismatch and bias_m1_margin_mismatch | still open, listed: at ss_cold I0 reads 1.694 to 2.098 mA at 3 sigma against 1.75 to 2.37 and M1's margin 0.076 V at mean - 3 sigma against 0.1 V (CI run on df7d3da; 1.695 to 2.130 mA and 0.089 V, schematic run); met at tt. Three recorded attempts in the design notes (items 9 to 11). On the reduced extracted netlist (CI run on cdc460c) I0 reads 1.574 to 2.285 mA at ss_cold and 1.669 to 2.458 mA at tt, where it now misses too, and M1's margin 0.0755 V (ss_cold) and 0.1407 V (tt): its merged devices take one draw of the kit's width and length errors each (design notes, item 38) |
| L1 | The IIP3 budget was missed and never measured in the project | twotone bench in CI: tones at 1.895 and 1.905 GHz, -36 and -30 dBm a tone, IM3 at 85 and 115 MHz, one DFT over whole periods, failing unless the IM3 slope is 3 +/- 0.3 dB/dB; rows at every corner; tests of measure.two_tone_iip3 | done: the bench and its rows run in CI (R3's figures); the IM3 slope reads 3.00 at tt, CI run on df7d3da. Design notes, item 28: the figure moves with the window's start by up to 0.9 dB within the first 100 ns |
| L2 | The wake block quoted figures that no committed run makes | hoplin_wake's header now cites the duty bench, whose rows wake_pulse_min and wake_pulse_max (30 to 100 ns) hold the pulse at every corner | done: pulse 45.3 to 86.4 ns, CI run on df7d3da |
| L3 | The wake-up time rests on the reference current, unsaid | design notes, item 13 (the reference charging the RF coupling capacitors: 8.6 pF x 0.61 V / 50 uA, with the duty bench's times to 90% of vbn and ga, and variants at 40 and 25 uA) | done in the design notes; the datasheet's wake-up section is not written (pending: datasheet) |
| T1 | Device probes die on the extracted netlist | bias, offset (bias with mismatch) and noise_shares are command benches that find each device in $SIGNOFF_NETLIST by model and terminal nets (hoplin/netlist.py), summing fingers with the sign of the drain-source voltage and failing on an unexpected count; bias.py takes either column name (xdut.xgm.s1 or xdut.xgm_s1); tests/test_netlist.py | done: the bias rows and nf_dsb run green on the extracted netlist at four corners, CI run on df7d3da |
| T2 | The planned layout fault would be LVS's catch | the [[fault]] tests/faults/lo_feed_under_rf_gate.patch (the LO feed run on Metal4 under one RF coupling capacitor, a stub of lop beside gb), rebuilt by make gds, caught by the row offset_systematic (offset0 bench: no mismatch, at most 2 mV) | done: on the faulted copy DRC and LVS pass and offset0 reads +5.50 mV at tt (clean: -0.10 mV; hand runs when the fault was planted); in the CI run on df7d3da the fault reads +5.03 to +6.00 mV at the four corners and fails offset_systematic |
| T3 | The planned model fault collapses the bias | the [[fault]] tests/faults/rf_sources_tied.patch (the RF pair's sources tied: side b's devices and its Rs on side a's source net, the two Metal2 source straps drawn as one; alike in the schematic and the layout script), rebuilt by make gds, caught by the row iip3 | done: on the extracted faulted copy DRC and LVS pass, the bias rows read as on the mixer itself (I0 1.9241 mA, M1's margin 0.1093 V, switch Vds 0.2626 V at ss_cold; the same at tt) and the model's IIP3 reads -4.97 dBm at tt and -6.45 dBm at ss_cold with the model before its second-order path (design notes, item 33's runs, with the two slips tried before); in the CI run on df7d3da it reads -6.37, -7.45, -7.00 and -5.29 dBm at tt, ss_cold, ss_hot and ff_hot and fails iip3 |
| T4 | The IIP3 re-trade has no volts to spend | design notes, items 14 to 17: the IM3 located (Gm stage alone +6.4 dBm against -1.87 dBm for the whole mixer, twotone_gm bench), the volt budget at ss_cold and ss_hot with mismatch, three recorded attempts; PMOS feeds at IFP and IFN carrying half of I0, Rb 1 kohm, I0 2.0 mA, 75 um switches | partly done: the -1 dBm budget is met at every corner; +2 dBm at tt and 4.5 dB of gain at ff_hot stay pending with their best figures; the feeds cost NF (9.20 dB at tt against 7.95, schematic run) and offset (3 sigma -10.0/+11.0 mV against -9.9/+10.0) |
| T5 | The model could meet 0.5 dB only by fitting to its answer | the model bench's block runs on the netlist under test: op, LO-only run with an IF test current (dV(t), Z_IF with the quad switching), held sweep of the quad (-0.6 to +0.6 V, .ac at 1.9 GHz) for alpha(dV), the RF pair alone with xa and xb forced at two levels of the specification's tones (its cubic and its common-mode line at the tones' difference), the quad with the LO running and the IF load in place driven by the pair's current at two levels and with a common-mode current added (its cubic and its conversion's slope), held noise; the conv transient and a two-tone run afterwards, for comparison only; fit inputs in model_fit.json; tests/test_model.py, tests/test_model_bench.py | done: row model_gain at four corners (0.03, 0.05, 0.05 and 0.02 dB at tt, ss_cold, ss_hot, ff_hot, CI run on df7d3da; the held steering alone gave c1 within 0.1 dB of the quad's own conversion once Z_IF was taken with the LO running, design notes, item 31) and the model's IIP3 within 0.10 to 0.29 dB of the transistors' two-tone (the same run; design notes, item 32) |
| C1 | Sign-off takes two thirds of CI's limit, and all of it on a small machine | the bench-time table and the step and window studies in the design notes (item 35, docs/run_times.py on the run's folders); every run cut to what its figure needs, each cut run at tt and the row's worst corner on the extracted netlist; the whole CI run compared with the CI run on 5a33037 | done: the run cuts (the CI run on df7d3da: 80.8 minutes and 474.9 CPU-minutes, every figure within 0.013 dB of the CI run on 5a33037; design notes, item 35) and then the reduced extracted netlist (N1 to N4): the CI run on cdc460c took 17.2 minutes on 8 cores and 85.6 CPU-minutes, within C1's 40 minutes and 200 CPU-minutes and the plan's later 30 minutes and 150 CPU-minutes for the mixer's configurations (design notes, item 38, with its bench table) |
| N1 | Merged fingers written with ng misread the kit's model | layout/reduce.py writes each device's parallel fingers (same model, l, finger w, gate, bulk and drain/source nets either way round) as one instance of the finger with m equal to their count and the fingers' mean junctions on each net, never with ng; tests/test_reduce.py (known answer: swapped fingers, two finger widths on one pair of nets, a shorted dummy, a one-finger device, continuation lines); every figure of the results table on the reduced netlist beside Magic's | done: 404 MOS instances become 60; every figure within the bound at every corner except the two-tone (0.011 to 0.015 dBm lower, explained: Magic's netlist ran at a 15 ps ceiling, the reduced one at 5 ps, where the two read alike at tt to the fourth decimal) and the mismatch rows (wider, explained: one draw of the kit's width and length errors an instance), CI run on cdc460c against the CI run on df7d3da (design notes, items 36 and 38) |
| N2 | The device probes refuse m | hoplin/netlist.py reads an MOS instance with m as m fingers (fingers ng x m, width w x m) in a subcircuit that an extraction wrote, and refuses m elsewhere (cells/ included); tests/test_netlist.py: one 6 um finger as 40 copies and as one instance with m = 40 on ngspice read equal ids, vdss and output noise, and the refusals | done: bias, offset, noise_shares and the model bench read the reduced netlist (bias at tt: I0 2.0573 mA, M1's margin 0.1907 V, as on Magic's netlist); design notes, item 37 (the probes first refused a bench's file of cells) |
| N3 | `signoff extract` returns the named netlist, and a fault's copy holds a stale one | `make extracted`: Magic's netlist through signoff/hoplin_layout.toml, which names none, then layout/reduce.py, which refuses a netlist that Magic did not write and checks its own output (non-MOS lines verbatim and in order, m equal to the finger count, junction areas and perimeters a net equal to Magic's); only signoff/hoplin.toml names the reduced netlist; every [[fault]] builds with `make extracted`; tests/test_reduce.py (garbled and foreign inputs, tampered outputs) | done: .ci/run on a clean clone green (CI run on cdc460c); each fault's build log shows its own extraction and reduction, and each is caught at every corner: lo_feed_under_rf_gate +5.03 to +6.00 mV (offset_systematic), ibias_path_closed_in_pd 48.3 to 50.7 uA (pd_current), rf_sources_tied -7.46 to -5.30 dBm (iip3) |
| N4 | The records and make targets would simulate a missing or stale netlist, and the mismatch record moves | mixer, signoff, crossings, records, p1db, twotone-sweep and mm-record depend on `extracted`; `make records` on the reduced netlist, its report with the finger-by-finger record beside it (records/report.py --beside records/finger_record.csv) | done: docs/records.md (runs of 2026-12-26): P1dB -9.58, -10.43, -10.49 and -8.43 dBm at tt, ss_cold, ss_hot and ff_hot against -9.53, -10.43, -10.47 and -8.41 on Magic's netlist (both at a 10 ps ceiling; the 0.05 dB at tt was not studied further); the sweep's IIP3 as before to 0.01 dB; 100 samples at ss_hot: gain mean 4.856 dB on both, IIP3 at mean - 3 sigma -1.22 dBm against -1.09 (one draw an instance, design notes, item 38); the README's record line restated |
| F1 | A resistive load on the filter's output node sets its gain and Q | the filter's load is 1 pF a side and no resistor (trim bench, gmc_ac); rows gmc_gain and gmc_q at every corner; the bench figure g_o/Gm of a unit with its CMFB (row gmc_unit_go, at most a tenth) | partly done: g_o/Gm 0.013 to 0.024 (tt to ff_hot); Q 3.08, 2.61, 2.87, 3.11 and gain -0.09, -1.33, -0.49, -0.31 dB at tt, ss_cold, ss_hot, ff_hot (the CI run on 5896cb1); the gain misses at ss_cold (pending), where eight units' output conductance beside gm_q costs about 1 dB (design notes, items 40 and 41) |
| F2 | Noise, headroom and power did not close | the ss_cold volt budget in the design notes before sizing (item 39); rows gmc_noise and rx_nf at every corner, gmc_power at tt | partly done: the budget (vcm 0.80 V at ss_cold, 0.28 V for the loads) came first; noise 33.1, 29.5, 36.7, 35.4 nV/sqrt(Hz) (missed at ss_hot and ff_hot, pending), chain NF 20.1 to 21.8 dB (met), filter 2.45 mW at tt (met) (the CI run on 5896cb1) |
| F3 | The time budget was unreachable and its wake lever broke the specification | the chain's wake, PD current and start-up in one deck a corner (benches/rx_wake.py, the specification's 2 us after the edge); the CI time in each closing note | done for the wake deck: wake 0.45 to 0.70 us, PD 0.26 to 4.13 uA (ff_hot), start-up 0.27 to 0.43 us (the CI run on 5896cb1); the deck runs at reltol 1e-3 (design notes, item 46); CI time: see N6 |
| F4 | The chain's IIP3 binds at ss_cold, not ss_hot | row gmc_iip3 (+5 dBV) at every corner; the cascade table at four corners in the design notes (item 47) with the mixer's two-tone at the chain's tones beside the chain's own rows rx_iip3 | open: the table is written (the filter sets the chain's intercept at every corner); the filter reads -6.0 to -9.2 dBV and the chain -11.2 to -12.3 dBm, both missed (pending, first recorded attempt) |
| F5 | The drawn filter's layout fault would be trimmed out | rows gmc_cm_dm (a common-mode tone at f0 to the differential output, no mismatch, at most a tenth of its mismatch figure) and gmc_cm_dm_mismatch (24 samples at tt) | partly done: both rows run; the symmetric schematic reads numerical zero (below 4e-8 mV/V), the 24 samples -14.0 to +13.1 mV/V at 3 sigma (the CI run on 5896cb1); the layout fault waits for the drawn filter (pending: hoplin_gmc_drawn) |
| N5 | The chain's gain row on the mixer's schematic would pass a chain under 3 dB | row rx_gain at every corner in signoff/hoplin_rx.toml, which lists the drawn mixer by its reduced extracted netlist | done: 5.46, 5.23, 4.76 and 3.91 dB at tt, ss_cold, ss_hot and ff_hot on the extracted mixer (the CI run on 5896cb1) |
| N6 | The time budget could not close once the chain lands | the CI time in each closing note and the README; the mixer's configurations within 150 CPU-minutes, the whole of CI within 30 minutes and 180 CPU-minutes once the chain lands | open: .ci/run with the three configurations side by side took 24.9 minutes and 175.3 CPU-minutes (user 10434 s, system 82 s; the CI run on 5896cb1, 8 cores, nothing else running), the mixer's two configurations about 92 CPU-minutes and the chain's about 84 (their shares of the runs' summed walls); the first run with the chain (8853aac) took 180.6 CPU-minutes and was cut (design notes, items 48 and 49). 2-core estimate: about 88 minutes; the CI run on ea313e4, whose figures are those of the CI run on 5896cb1, took 32.2 minutes and 229.4 CPU-minutes (user 13687 s, system 74 s), the runs' summed walls 27% longer (design notes, item 51; pending: ci_time) |

Hoplin has no logic, so the specification's planted fault "in any logic" has nothing to act on.
