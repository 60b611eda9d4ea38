# Hoplin design notes

Each design failure met while building Hoplin, with its cause and fix. Figures are from
ngspice 45 on the schematics (the IHP SG13G2 kit's models at the typical corner unless named),
run with `signoff sim signoff/hoplin.toml BENCH --corner CORNER` or, where marked, a development
deck outside the project.

## First circuit (the whole mixer at typical)

1. **Conversion gain 3.3 dB against a 6 dB aim** (conv, tt, first sizing: M1 156 um, Rs 36 ohm,
   2.5 pF RF coupling, 0.5 pF LO coupling, 30 um switches, RL 277 ohm).
   Cause: four losses that the plan's product 0.58 x Gm x RL_eff leaves out or underrates. Held
   at 100 MHz the chain gave 2.8 (V/V), so the switching factor was only 0.52, not 0.64; M1 at
   L = 0.13 um has gds = 3.2 mS (gm/gds about 10), so the RF pair is no ideal current source at
   xa; the gates saw 0.90 of the RF EMF and 0.77 of the LO. A longer M1 does not help on this kit
   (at 15 uA/um, L = 0.13 to 0.25 um moves gds by only 20%, and raises the gate capacitance 3.5x);
   a larger LO hurts (1.2 V peak: 2.6 dB), since the switches then enter triode at the LO peak and
   xa sees RL instead of a cascode.
   Fix, each step measured in a development deck: M1 240 um (gm 36 mS, +0.7 dB), Rs 25.6 ohm
   (+0.8 dB, IIP3 from -0.9 to -1.5 dBm at two -30 dBm tones: the trade, chosen here), RF
   coupling 4 pF and LO coupling 1 pF (+0.45 dB), switches 45 um (+0.3 dB), RL 290 ohm (+0.3 dB).
   Result: 5.90 dB at tt (conv); 5.88 dB after the bias changes of items 9 and 10.

2. **Held-switch gain at 1.9 GHz read 0.72 V/V**, which looked like a broken RF path.
   Cause: none in the circuit: at 1.9 GHz the held quad drives the 1 pF IF load (73 ohm). The
   noise bench's definition carries the held gain to 100 MHz by the IF output-impedance ratio
   (3.9 at tt), giving A_eff = 3.5 against Gc = 2.0.
   Fix: none needed; the bench prints zout_ratio and a_eff so that the step is visible.

3. **Holding one switch gate pulled vlb to -0.6 V** (development deck).
   Cause: the hold drove glop 0.3 V below vlb through the 5 kohm LO bias resistor, drawing 60 uA
   out of a node fed by 75 uA.
   Fix: the noise bench holds both gates, +0.3 V and -0.3 V, from a noiseless copy of vlb, so the
   two resistor currents cancel.

4. **A source resistor held at 290 K by its instance `temp` read 317 K in .noise** (found while
   writing the noise-figure tests).
   Cause: ngspice 45 adds the model's nominal temperature in Celsius to an instance temperature.
   Fix: the noise bench makes the source resistors noiseless (`noisy=0`) and the post script adds
   4 k 290 K 100 ohm to the input-referred density; the tests use `dtemp`, which ngspice honours.

5. **The per-device noise table could not be read** (noise, first run).
   Cause: the kit's rppd model (r3_cmc) names its noise sources with spaces ("body 1/f noise"), so
   `wrdata ... all` writes a header that no parser can split.
   Fix: the bench lists the devices whose shares it prints (the RF pair, Rs, bleeds, Rb, switches,
   loads and the 10 kohm IF load); share_sum shows that they carry 99.96% of the output noise at tt.

6. **Wake pulse 90 ns at tt and 129 ns at ss_cold** (hoplin_wake, first sizing, block bench).
   Cause: the Schmitt trigger switches at about 0.68 VDD, so the pulse is about 1.1 time
   constants, not 0.69.
   Fix: time constant cut from 77 to 45 ns (R1 389 to 295 um, C1 16 to 14 um square): 41 to 77 ns
   over tt, ss_cold, ss_hot, ff_hot and ff_cold.

7. **The power-on pulse ends during a 1 us supply ramp, at VDD 0.4 to 0.7 V** (hoplin_wake block
   bench). Not a row failure (start-up settles in 0.09 us at tt), but the precharge does not act
   at the end of a slow power-on.
   Cause: the timing node follows the ramp with only about 55 mV of lag, so the one-shot runs out
   before the supply is up; a circuit with no static current cannot know the final VDD.
   Fix: none in the block. The datasheet will advise holding PD high until the supply is good, so
   that the first PD fall gives a full pulse.

## Corners and mismatch of the bias (bias and bias_mm benches)

Figures in this part come from `signoff sim signoff/hoplin.toml bias --corner C` and
`signoff sim signoff/hoplin.toml bias_mm --corner C` (24 fixed-seed mismatch samples) on the
schematics, or, where marked "op study", from a development deck outside the project: the mixer's
operating point with the kit's mismatch models, 24 seeds, mismatch switched off (mm_ok=0) on all
but the devices under study.

8. **The bias bench's mismatch line made every other bias row fail** (first signoff run).
   Cause: the deck asked for the kit's mismatch models itself; signoff then reads it as a
   mismatch deck, and its rows without samples have no corner to run.
   Fix: benches/bias.sp runs without mismatch; benches/bias_mm.sp includes it whole and adds the
   mismatch line, and the two mismatch rows read the bias_mm bench.

9. **I0 under mismatch: 3-sigma 1.054 to 1.498 mA at tt and 0.943 to 1.352 mA at ss_cold against
   1.09 to 1.47 mA** (bias_mm, first circuit; the review table's row S2 predicted it).
   Cause, op study: sigma(I0) 6.4%, of which the RF device and its replica make 5.9% (M1R alone
   6.2%, M1 alone 3.3%), Rs and its replica 1.5%, the bleeds and their replica 1.8%, the rest under
   1%. vbn is set by M1R's Vgs, so M1R's threshold error reaches M1 whole: Gm(M1) 19 mS x 3.4 mV
   (the kit's 3.9 mV um over M1R's 1.3 um2) is 5.4% of I0. The kit also draws one length error
   (2 nm sigma, not scaled with area) an instance, which at L = 0.13 um moves I0 by 3% for M1R and
   fell whole on the single 24-finger M1. Separately, ss_cold's mean sat 10% below tt's: the 4 um
   PD switch on IBIAS dropped 0.1 V there, which took the bench's PMOS reference mirror out of
   saturation (43 uA in place of 50).
   Attempt 1 (kept): M1 and M2 each as four separate 6-finger instances (as the common-centroid
   layout will draw them) and the PD switch 40 um wide (0.02 V drop). Op study: sigma 6.2%; the
   corner means moved to 1.22 to 1.38 mA (bias, four corners). bias_mm: 3-sigma 1.076 to 1.521 mA
   at tt, 1.018 to 1.429 mA at ss_cold (sigma 5.7% and 5.6%): still missed.
   Attempt 2 (dropped): a replica of four times the area at the same W/L (M1R at L = 0.26 um, and
   at 0.2 um). Op study: I0 fell to 0.13 and 0.27 mA at tt; a longer channel is no replica of
   M1's short one on this kit.
   Attempt 3 (estimate, not kept): a larger replica ratio, 2 and 4 one-finger M1R instances (N = 12
   and 6), fed 100 and 200 uA by a wider copy of the bench's reference in the op study: sigma 5.4%
   and 4.4%. Even N = 6, at 500 uA of replica current against the plan's 300 uA for every bias
   branch, gives 13% at 3 sigma before the corner spread of the mean (-6% at the slow corners), so
   the row can't be met by the size of the replica alone.
   State: bias_i0_mismatch stays pending with its best figure. Meeting it needs a bias that sets
   I0 from a larger matched device than a one-finger replica (for instance, a loop that senses the
   quad's own current), a change to the plan's bias.

10. **vlb's current source sat in triode** (found while working on attempt 1: M1's margin 0.087 V
    at ss_hot, and a longer RLB raised vlb by only 5 mV in place of 17).
    Cause: vlb's 75 uA came from a copy of the bleed mirror (gate vbp, overdrive 0.3 V), but VDD - vlb
    is 0.2 V at tt and 0.15 V at ss: the source gave 53 uA at tt and 38 to 40 uA at ss, so vlb did
    not follow RLB and xa was left low at the slow corners.
    Fix: vlb has a mirror of its own: MNL (0.32 of M1R, degenerated the same) draws 40 uA through a
    40 um PMOS diode at 0.1 V overdrive, copied by MPLB; RLB 11.8 kohm and MLB 2.75 um then split the
    1.08 V stack between M1's margin and the switches' Vds: 0.104 and 0.235 V at ss_cold, 0.114 and
    0.208 V at ss_hot (bias). Conversion gain at tt is unchanged at 5.88 dB (conv).

11. **M1's margin under mismatch at ss_cold: mean - 3 sigma 0.072 V against 0.1 V** (bias_mm).
    Cause: the nominal margin at ss_cold is 0.104 V, and vlb varies with 18 to 25 mV sigma across
    samples, most of it from MNL, a 0.42 um2 device that sets vlb's 40 uA. A longer MNL (L = 0.5 um)
    lowers its mismatch but its current no longer tracks M1R over corners (57 uA at tt and 49 uA at
    ss_hot for 4 um), and the stack has no spare volts at ss to cover that.
    State: open, in the pending list; the next step is a larger MNL whose current still tracks
    M1R over corners.
