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

## Wake-up and duty cycling (duty bench)

Figures in this part come from the duty bench, run by `signoff sim` with its entries in the
sign-off configuration (`duty --corner C` at tt, ss_cold, ss_hot and ff_hot), on the schematics:
the whole mixer, LO and RF off, PD through 100 ohm with 1 ns edges; a long sleep, then wakes of
1.5 us after sleeps of 20, 100 and 300 ns, and PD re-asserted 20 ns into the precharge pulse
followed by a 1 us sleep and a last wake. Where marked "variant", a copy of the bench changed as
said, outside the project.

| duty figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| first circuit: worst wake to 2% of the settled supply current and IF common mode, us | 0.208 | 0.278 | 0.254 | 0.167 |
| first circuit: worst sleep current, uA (the 20 ns sleep at every corner) | 2.51 | 1.94 | 7.42 | 8.08 |
| first circuit: sleep current after the long sleep, uA | 0.0077 | 0.0001 | 0.013 | 0.50 |
| first circuit: precharge pulse, least and most of five wakes, ns | 53.06, 53.10 | 76.85, 76.96 | 68.25, 68.27 | 41.05, 41.08 |
| first circuit: RF gate ga at 90% of final after the long sleep, ns | 97 | 123 | 112 | 81 |
| re-traded (item 16), full run: worst wake, us | 0.235 | 0.285 | 0.268 | 0.187 |
| re-traded, full run: worst sleep current, uA (the 20 ns sleep) | 0.42 | 0.68 | 0.59 | 1.57 |
| re-traded, full run: sleep current after the long sleep, uA | 0.0078 | 0.0001 | 0.012 | 0.50 |
| re-traded, full run: precharge pulse, least and most, ns | 53.03, 53.14 | 76.86, 76.93 | 68.25, 68.27 | 41.01, 41.03 |
| re-traded, full run: vbn and ga at 90% of final after the long sleep, ns | 95, 100 | 123, 129 | 110, 116 | 73, 77 |

"Full run" is `signoff run signoff/hoplin.toml` of 2026-12-25 on the re-traded circuit (items 14
to 17), with the switch-gate pull-downs of item 12.

The bench's time-step ceiling is 0.25 ns: at 2 ns the pulse widths were 2.8 ns short and the
20 ns sleep's current 20% low (tt). At 0.2 ns ngspice stopped with "timestep too small" at tt,
about 53 ns after a PD fall as a precharge pulse ended (worst node: the bench reference's mirror
diode); 0.25, 0.3 and 0.5 ns ran through at tt, and 0.25 ns at all four corners.

12. **A 20 ns sleep draws 7.4 uA at ss_hot and 8.1 uA at ff_hot against 5 uA** (duty, row
    duty_sleep: the mean from half the sleep to its end; 2.5 uA at tt, 1.9 uA at ss_cold; every
    longer sleep stays under 0.7 uA).
    Cause: PD pulls vlb and vbn to VSS at once, but not the switch gates glop and glon, which
    follow vlb only through their 5 kohm LO-bias resistors with the 1 pF LO coupling capacitor
    and the gates on them (about 6 ns), nor the RF gates, which follow vbn through Rb (about
    22 ns). So the quad keeps conducting from the loads into xa, where M1 still pulls, until the
    switch gates fall below threshold: the supply current stays above 5 uA for 9 to 14 ns after
    PD rises (31 to 39 uA at 10 ns at the hot corners), most of the 20 ns sleep's second half.
    Fix (made): an NMOS pull-down from each switch gate to VSS with its gate on pdi (1 um, beside
    the LO-bias bypass gates in hoplin_quad, which now takes pdi). Variant first (the two
    pull-downs added from the bench onto xdut.xquad.glop and glon): 0.15 uA at ss_hot and
    0.92 uA at ff_hot for the 20 ns sleep, worst wake unchanged. With the fix in the circuit and
    the IIP3 re-trade (items 14 to 17), full run `signoff run signoff/hoplin.toml` of 2026-12-25:
    worst sleep 0.42 uA at tt to 1.57 uA at ff_hot (the 20 ns sleep), worst wake 0.19 to
    0.28 us, precharge pulse 41.0 to 76.9 ns over the four corners (schematic).

13. **The first 80 to 125 ns of a wake-up are the reference charging the RF coupling capacitors**
    (first circuit; not a row failure: the wake row read 0.10 to 0.15 us). While pre is high, vbn and both RF
    gates ga and gb form one node fed by the 50 uA reference alone, and the replica M1R takes
    nothing until vbn nears its level, so the reference charges both 4 pF coupling capacitors and
    the gates, about 8.6 pF, to vbn: 8.6 pF x 0.61 V / 50 uA = 105 ns at tt (91 ns at ff_hot with
    vbn 0.53 V, 119 ns at ss_cold with 0.69 V). The duty bench prints the time from the PD fall
    until vbn and ga reach 90% of final: ga 97 ns at tt, 123 at ss_cold, 112 at ss_hot, 81 at
    ff_hot (vbn 71, 95, 82, 54 ns). After a 20 ns sleep the capacitors are still partly charged
    (Rb x (Cc + Cgs) is about 22 ns) and ga takes only 44 to 53 ns. A weaker reference stretches
    the wake-up in proportion: variant with the bench reference at 40 and 25 uA (tt), ga at 90%
    in 115 and 169 ns, worst wake 0.24 and 0.33 us. The datasheet's wake-up section must say that
    the wake-up time assumes the 50 uA reference.
    On the re-traded circuit (full run; items 14 to 17) the same holds: ga at 90% in 100, 129,
    116 and 77 ns at tt, ss_cold, ss_hot and ff_hot, and the wake row reads 0.11 to 0.18 us. With
    Rb at 1 kohm the gates follow vbn down within a few ns of PD, so a 20 ns sleep leaves little
    charge behind (ga at 90% in 73 to 103 ns after it).

## The IIP3 re-trade (twotone, twotone_gm, conv, noise and bias benches)

Figures in this part are from the schematics padded with the floorplan wire loads: the
twotone bench (two tones at 1.895 and 1.905 GHz, -36 and -30 dBm a tone; the figure is the worse
IM3 side at the worse level), the twotone_gm bench (the same tones with xa and xb held at their
mean voltage with the LO running, so that the current into the holds is the Gm stage's alone),
and conv, noise and bias, each by `signoff sim signoff/hoplin.toml BENCH --corner C`, or by the
same command on a copy of the configuration pointing at changed copies of the cells outside the
project ("variant"). The final figures are from the full run `signoff run signoff/hoplin.toml` of
2026-12-25 at this commit.

14. **Where the IM3 is made** (first circuit, tt). The whole mixer read -1.87 dBm (twotone), the
    Gm stage held alone +6.4 dBm (twotone_gm): the RF pair makes a small part of the IM3, and the
    rest is made where its current meets the quad and the load. Two variants split the rest:
    - the IF held nearly still (20 pF on each IF pin, on top of a variant with I0 at 2.1 mA):
      IIP3 rose from +0.7 to +2.3 dBm, so about half of the rest comes from the IF swing, which
      takes the switches toward triode at their least Vds (0.21 to 0.24 V at ss);
    - I0 raised from 1.2 to 1.8 and 2.1 mA with an ideal current into each IF pin (so that RL's
      drop stayed): -1.87 to +0.12 and +0.74 dBm, with gain unchanged: the other half is the
      RF current commutating on a quad current only 2.5 times its peak at -30 dBm a tone.
    The IM3 of the lower side (85 MHz) read 1.5 dB worse than the upper: the even-order product
    at the tones' 10 MHz difference, on the RF gates, whose impedance there is Rb (5 kohm),
    remixed into it. Rb at 1 kohm evened the sides (+0.6 dB on the lower side, 0.14 dB of
    gain); 100 pF on vbn instead did much less (+0.2 dB).

15. **The volt budget at the slow corners, before and after** (bias and conv benches; the
    mismatch spread from bias_mm, 24 samples at ss_cold). V(xa) at its LO-crossing minimum must
    hold V(s1) + Vdsat(M1) + 0.1 V; the switches need 0.2 V; RL's drop is the IF common mode's
    distance from VDD.

    | volts at 1.08 V | ss_cold before | ss_cold after | ss_hot before | ss_hot after |
    |---|---|---|---|---|
    | RL drop (VDD less IF common mode) | about 0.35 | 0.33 | about 0.35 | 0.33 |
    | least switch Vds over an LO cycle | 0.235 | 0.259 | 0.208 | 0.232 |
    | V(xa) at its minimum | | 0.337 | | 0.377 |
    | of which V(s1) + Vdsat(M1) | | 0.079 + 0.148 | | 0.078 + 0.176 |
    | M1's margin, nominal | 0.104 | 0.110 | 0.114 | 0.123 |
    | M1's margin, mean - 3 sigma (24 samples) | 0.072 | 0.089 | | |

    The feeds freed the volts: with I0 at 2.0 mA, RL alone would drop 0.58 V; the feeds carry
    half of I0, so RL drops 0.29 V at typical, and the switches gained 24 mV at both slow
    corners while M1's margin gained 6 to 9 mV (vlb's diode MLB moved with the switches'
    density). Nothing was spent from the stack: the IIP3 came from I0, Rb and the switches' size.

16. **IIP3 below the plan's budget at ss_hot and at tt** (first circuit: -2.9 dBm at ss_cold,
    -2.4 at ss_hot, -1.6 at tt in the review's deck; -1.87 at tt in the twotone bench). Three
    recorded attempts, each at four corners (variants, then the circuit):
    - Attempt 1: I0 from 1.2 to 2.0 mA (the replica ratio N from 24 to 40: M1 as 40 fingers of
      6 um, M1R one such finger, bleed 1.0 mA in 40 fingers of 1.33 um), PMOS feeds of 0.8 mA
      into each IF pin (L = 0.26 um, on a new bias level vbf), Rb 1 kohm, switches 60 um. IIP3
      +0.22 (tt), -0.89 (ss_cold), -1.49 (ss_hot), +1.02 dBm (ff_hot); gain 5.38, 6.27, 4.89,
      4.51 dB. ss_hot missed the -1 dBm budget.
    - Attempt 2: the feeds at 1.0 mA, so that RL carries 1.0 mA and the switches get the volts.
      IIP3 +0.20, -0.32, -0.81, +0.56 dBm: the -1 dBm budget met at every corner; gain 5.16,
      6.14, 4.83, 4.10 dB: ff_hot missed the 4.5 dB gain budget. Variants of it at ss_hot: Rs
      30 ohm in place of 25.6 gave the same -0.81 dBm for 0.55 dB less gain; vlb lowered 25 mV
      gave -1.18 dBm and M1's margin 0.095 V.
    - Attempt 3 (kept): the feeds at L = 0.5 um (40 fingers of 6 um; at 0.26 um their output
      conductance shunted RL) and the switches 75 um (at 60 um the switching factor at ff_hot was
      2.7 dB against 0.91 dB ideal). Full run: IIP3 +0.02 (tt), -0.15 (ss_cold), -0.79 (ss_hot),
      -0.46 dBm (ff_hot); gain 5.46, 6.44, 5.15, 4.39 dB; NF 9.20, 8.07, 10.01, 10.13 dB.
    State: the -1 dBm budget is met at every corner and the specification's -4 dBm with 3.2 dB to
    spare; the +2 dBm at tt (twotone_iip3_budget_tt) and the 4.5 dB gain at ff_hot
    (conv_gain_budget) stay pending with these figures. The held Gm stage reads +7.1 dBm (tt) and
    +7.3 dBm (ss_hot) now (twotone_gm): what is left is the quad and the IF swing, and each
    further dB there costs gain at ff_hot (bcs load resistors, hot devices), which is already
    0.1 dB short.

17. **What the feeds cost** (full run). NF at tt 7.95 to 9.20 dB (stretch 10 dB still met;
    worst 10.13 dB at ff_hot against 13 and the plan's 11.5): the feeds' current noise lands
    on the IF unconverted: they are the largest sources, 16% of the output noise each at tt,
    before Rs (11% each), the bleeds (9%) and M1, M2 (8%) (noise_shares, tt); Rb at 1 kohm
    makes 0.7% each. IF offset at 3 sigma (24 samples,
    tt) from -9.9/+10.0 to -10.0/+11.0 mV: the feeds' mismatch times RL. Supply power 7.41 to
    7.71 mW at tt (a fifth bias branch, vbf, of 50 uA; M1 now 3.0 mA a side). Every one of 24
    mismatch samples at ss_hot keeps 5.01 to 5.24 dB of gain (conv_mm).

## Benches on the extracted netlist (design review T1)

18. **A signed finger sum would have cancelled swapped fingers** (found while writing the
    command benches bias, bias_mm and noise_shares, which find devices in the netlist by model
    and terminal nets because extraction renumbers them and may swap a finger's drain and
    source). Cause: the kit's MOS model treats the higher terminal as the drain, and its [ids] is
    the current's magnitude, the same for a finger written either way round (ngspice, a forward
    and a reversed 6 um finger both read +0.335 mA); an orientation factor of -1 on a swapped
    finger would have subtracted it. Fix: the benches add [ids] over the fingers and give the sum
    the sign of V(drain net) - V(source net); tests/test_netlist.py runs both polarities on the
    kit model against the drain source's own current. On the schematic the command benches give
    the plain decks' figures to the last digit at tt and ss_cold (bias, noise shares).

## The drawn mixer (layout/hoplin.py, signoff/hoplin_layout.toml)

Figures in this part are from the drawn mixer: DRC and LVS by `signoff run
signoff/hoplin_layout.toml` (the kit's KLayout deck on one thread, Magic and netgen), wire
capacitance from `signoff extract` (C only), gains from the conv bench on the extracted netlist,
each on 2026-12-25; "variant" marks a copy of the script or of the extracted netlist changed as
said, outside the project.

19. **Magic's extraction ran for over 15 minutes without ending** (the core, first LVS attempts).
    Cause: a Metal2 gap of 0.03 um, under the deck's spacing rule (M2.b), left by two helpers
    drawing on one bar. Fix: the gap closed; since then every LVS run follows a clean DRC.

20. **The kit's n-tap PCell (ntap1) drew nBuLay**, which the deck refused (NBL.c, NBL.d) in the
    bleeds' and feeds' wells. Fix: the wells' ties are drawn (Activ, contacts and Metal1 inside
    NWell, no pSD); two separate VDD wells 1.8 um apart (NW.b1) were merged into one.

21. **Metal2 spacing at the vbf via** (M2.b, 0.20 um against 0.21 um, beside the first feed's gate
    pad). Fix: the via moved 0.6 um left.

22. **glon carried 7.9 fF more wiring than glop** (extracted, 57.7 against 49.8 fF): the VSS shield
    under the IF straps sat 0.35 um from glon. An unequal gate load skews the switching of one
    pair against the other. Fix: the shield narrowed to 0.5 um and moved 0.9 um off glon: 52.0
    against 49.8 fF; the 2 fF left is glon's climb to the upper LO capacitor.

23. **The IF straps read 98.5 and 93.5 fF, with 22.7 fF between them**: the vbf line ran below both
    feed straps, nearer one. Fix: vbf runs between them: 90.9 fF each, 14.6 fF between.

24. **Extraction took 0.27 to 0.37 dB of gain** against the padded schematic (conv, schematic
    5.46, 6.44, 5.15, 4.39 dB; extracted 5.16 to 5.19, 6.19 to 6.22, 4.87 to 4.90, 4.02 to
    4.05 dB at tt, ss_cold, ss_hot, ff_hot over the drawn versions). The wiring reads xa 94 fF,
    xb 95 fF (100 budgeted), glop 50 fF, glon 52 fF (50), ifp 92 fF, ifn 91 fF (150), but the RF
    gates ga and gb carry about 70 fF each that the schematic never budgeted, 26 fF of it the
    52 um MIM's bottom plate. Variants at tt (the extracted capacitance removed net by net): ga
    and gb +0.17 dB, xa and xb +0.14, the switch gates +0.08, IF +0.03, s1 and s2 0.00; the RF
    MIMs flipped (bottom plate on the pin) +0.03 dB, and LVS then refuses the orientation. The
    specification's 3 dB holds at every corner (conv_gain_drawn, 4.02 dB worst at ff_hot); the
    plan's 4.5 dB, already short at ff_hot on the schematic, is further off.

## Every bench on the extracted mixer (signoff/hoplin.toml with the layout key)

Figures in this part are from the first full run on the extracted netlist, `signoff run
signoff/hoplin.toml` of 2026-12-25 ("extracted run 1"), from copies of its run folders re-run
with ngspice as said ("variant", outside the project), and from `signoff sim` on a faulted copy
of the project.

25. **The planted circuit fault went uncaught** (extracted run 1: "no item of spec:pd_current went
    from pass to fail"; pd read 0.050 uA at tt on the faulted copy). Cause: the patch put MPS's gate
    on VSS in cells/hoplin_bias.spice only, and the benches now simulate the netlist extracted from
    the layout, which the patch left alone; the schematic serves LVS and nothing else. Fix: the
    patch makes the same slip in layout/hoplin.py (MPS's gate drops to a VSS track added to the
    replica row's channel) and the fault entry rebuilds the layout (make gds). On the faulted
    copy: DRC clean and LVS matched (`signoff run signoff/hoplin_layout.toml --only drc,lvs`),
    and pd at tt read 49.45 uA (`signoff sim signoff/hoplin.toml pd --corner tt`).

26. **The mismatch spread fell on the extracted netlist, and the layout is not why.** Offset at
    tt: mean -0.40 mV, sigma 2.85 mV (3-sigma -8.95 to +8.16 mV) against the schematic's
    +0.5 mV and 3.5 mV (-10.0 to +11.0 mV, full run on the padded schematic). I0 sigma 0.074 mA
    at tt and 0.067 mA at ss_cold, against 0.079 and 0.073 mA. M1's margin at ss_cold: mean
    0.107 V, sigma 0.010 V, mean - 3 sigma 0.076 V against 0.089 V on the schematic.
    Cause, read in the kit's mismatch models (sg13g2_moslv_mod_mismatch): each instance draws one
    width error dw, one length error dl and one threshold error whose sigma scales with
    1/sqrt(w l m). The schematic writes a 40-finger device as one instance, with one dl for all
    its fingers; the extraction writes one instance a finger, each with its own draws. The
    threshold term averages alike either way; the length term, large at l = 0.13 um, averages
    down over the fingers on the extracted netlist, and the width term (absolute, on a 6 um
    finger rather than 240 um) grows. So the spread moves with how the netlist is written, not
    with the drawing. What the layout itself adds is measured without mismatch (offset0 bench,
    row offset_systematic): -0.08 to -0.12 mV at the four corners.

27. **The whole run took 50.6 minutes on 8 cores** (extracted run 1: the spec part 42 minutes,
    the faults 8.5; CI must stay under 30). Cause: the extraction writes each finger as an
    instance of its own, 404 MOS instances where the schematic has 64 (most of them with ng
    fingers), and ngspice's time grows with the device count: conv at tt took 117 s on the
    extracted netlist and 27 s on the schematic, and 35 s and 34 s for 50 ns with and without the
    396 wiring capacitors (variants). A looser time-step ceiling helps little and costs accuracy
    (variants at tt): wake at 25 ps instead of 15 ps took 884 s against 1001 s, pd at 40 ps
    instead of 20 ps no less than before; conv at 20 ps instead of 10 ps took 115 s against 188 s
    run side by side but read 5.128 against 5.160 dB. Loosening it costs most where the figure is a small
    product: the two-tone at 20 ps read -0.67 dBm against +0.19 dBm, IM3 slope 2.85 (variant);
    at 5 ps +0.186 dBm, so 10 ps is converged. The bias bench's minima read 1.3 mV higher at
    20 ps. Fix: no ceiling changed; runs shortened where a window shown settled allows, each
    figure checked against the longer run's on the extracted netlist (extracted run 1's data):
    - offset and offset0: 150 to 90 ns, mean from 60 to 90 ns (within 0.004 mV of 100 to 150 ns
      at the four corners and in 13 mismatch samples);
    - conv_mm: 200 to 110 ns, gain from 60 to 110 ns (0.0016 to 0.0026 dB above 100 to 200 ns at
      tt, ss_cold and ff_hot); conv itself keeps 200 ns;
    - pd: 100 ns active instead of 300 (the active current from 60 to 90 ns within 0.2% of 200 to
      290 ns), the sleep still read from 500 ns after the edge as the specification defines.
    - the offset bench became the bias bench with one mismatch sample a run (benches/bias_cmd.py
      --mismatch, formerly the bias_mm bench): the two had the same circuit and stimulus (LO
      only, no RF, the IF load), so the locked offset row and the two bias rows under mismatch
      read one run a sample; 24 runs fewer. The offset it prints is the mean from 60 to 100 ns:
      -8.96 to +8.17 mV at 3 sigma against -8.95 to +8.16 mV from the separate deck (tt);
    - .ci/run runs the two configurations side by side.
    Benches that could not be shortened: wake (the specification's 2 us after the edge), the
    two-tone (below), bias (its figures still drift 0.2% between 40 and 100 ns). Neither solver
    setting helped (variants at tt): reltol 1e-3 instead of 1e-4 left conv's gain unchanged in
    no less time, read pd 0.045 against 0.050 uA, and ran wake longer than 15 minutes before it
    was stopped (1030 s at 1e-4); KLU, ngspice's default, and the sparse solver took 33 and
    34 s for 50 ns of conv.
    CI on a clean clone, 8 cores: 46.2 minutes with the first three shortenings (commit
    44f3720: spec part 37 minutes, faults 6), 40.1 minutes with all of them and the two
    configurations side by side (commit 0242385: spec part 34 minutes, faults 6, the drawn
    mixer's run within the spec part). Still missed: the aim of 30 minutes; the 120-minute limit
    holds. What is left is the finger count: 40 fingers of each feed, bleed and RF device and 20 of
    each switch, which the matching and the replica ratios want.

28. **The two-tone IIP3 depends on its window's start by up to 0.9 dB** (extracted run 1, tt; the
    window is 200 ns, for the 5 MHz bins that the tones and IM3 need): from 40, 60, 80 and 100 ns
    it reads -0.70, -0.43, +0.29 and +0.19 dBm with IM3 slopes 2.77, 2.83, 3.03, 3.00 (ss_hot:
    -1.12, -0.96, -0.36, -0.64 dBm). The bias is still settling in the first 80 ns, and the
    bench's slope check (3 +/- 0.3 dB/dB) passes every one of these windows, so it does not
    catch this. Variant at tt, the bench run to 400 ns: windows from 100, 120, 150, 180 and
    200 ns read +0.188, +0.190, +0.198, +0.193 and +0.200 dBm (slopes 3.00 to 3.02), so from
    100 ns the figure holds within 0.012 dB and the bench keeps its window. At a 5 ps time-step
    ceiling instead of 10 ps the figure reads +0.186 dBm (item 27).

## CI on the submitted commit

29. **A planted fault's build died in CI** (CI on ef98039, after 2084 s: "the fault's build failed,
    which is no catch" for lo_feed_under_rf_gate; the same commit had passed on three clean clones
    here). Cause: the kit's PCell library, on import, writes each preprocessed PCell module to a
    fixed name in the temporary folder (`bondpad_code_pre.py` and others), runs it and deletes it;
    the two faults' builds run `make gds` side by side, and when they start together one deletes
    the other's file (reproduced: of four drawings started together one died with
    FileNotFoundError on /tmp/bondpad_code_pre.py). Fix: layout/hoplin.py imports the library with
    its own temporary folder and removes it afterwards; tests/test_layout.py starts six drawings
    together and needs all six to finish with the same cell (it fails on the old script). The
    drawing is unchanged (KLayout's LayoutDiff of the old and new GDS: equal).

## The behavioural model (benches/model_cmd.py, hoplin/model.py)

Figures below are from `signoff sim signoff/hoplin.toml model --corner C` on the extracted mixer
(commit 8d3a0c4's layout) and from block decks run by hand on the same extracted netlist at tt
(called "hand runs"); the CI figures are in the README's table.

30. **The quasi-static quad missed the mixer's distortion by 4 to 5 dB** (hand runs, tt, tones
    1.88 and 1.92 GHz, -30 and -24 dBm a tone). The RF pair alone, xa and xb forced: +7.3 dBm.
    The pair and the quad with the gates held and the IF pins at AC ground: +5.6 dBm held at
    0.4 V, +6.0 dBm at 0.03 V, +6.7 dBm at 0.4 V with the IF load; no held state came near the
    whole mixer with the LO running, +1.5 dBm at these tones (and +0.19 dBm at the
    specification's 1.895 and 1.905 GHz, twotone bench). Cause: the quad's distortion is dynamic.
    RF and LO are at nearly one frequency, so a frozen state is never seen for a whole RF period,
    and xa swings by 61 mV at twice the LO (its mean rises from 0.43 V at rest to 0.51 V with the
    LO running). Fix: the quad's cubic comes from a block run of the quad and load with the LO
    running, driven at xa and xb by the differential current that the pair delivers (the "quad"
    run). The issue's held sweep "at two RF levels" for the quad's cubic was this first attempt;
    the held sweep now serves the steering alpha(dV) and the conversion factor only.
31. **The first model gain read 0.7 dB high** (hand runs, tt: 5.86 dB against conv's 5.16 dB).
    Cause: Z_IF came from the quad held at +/-0.3 V (469 ohm at 100 MHz); with the LO running the
    quad's output impedance is lower (434 ohm). Fix: the IF test current rides in the LO-only
    run. Then the model reads 5.19 dB against 5.16 at tt and 4.92 against 4.87 at ss_hot
    (gain_error_db 0.03 and 0.05). The conversion factor from the held sweep, c1 = 0.535 at tt,
    agrees with the quad run's own current conversion (0.529) within 0.1 dB, so the frozen
    steering serves the gain where it does not serve the distortion. The LO reaches +/-0.48 V at
    the gates (tt), past the planned +/-0.4 V sweep: the sweep spans +/-0.6 V.
32. **The model's IIP3 stood 0.5 to 2.6 dB above the transistors' two-tone** (design review R3's
    1 dB; CI run on commit 359818f: 1.46, 0.48, 2.06 and 2.61 dB at tt, ss_cold, ss_hot and
    ff_hot, met at ss_cold only). Four attempts:
    1. quasi-static quad (item 30): about +6 dBm at tt, 5.5 dB off;
    2. the quad run with the LO running plus the pair's own cubic: +1.65 dBm at tt against
       +0.19 dBm (1.46 dB), +2.38 against -0.24 dBm at ff_hot (2.61 dB);
    3. the quad driven by the pair's whole short-circuit current (hand runs, tt, at the
       specification's tones: every line of the forced pair's currents at 10 MHz, 2 f and the
       tones, common mode included, injected at xa and xb): +3.08 dBm, further off than 2
       (the differential drive alone read +2.74 dBm);
    4. met. Hand runs at tt on the extracted netlist, the specification's tones, -30 and
       -24 dBm, found the two things that attempts 2 and 3 shared: the IF pins at AC ground, and
       no path for the pair's even-order current. The whole mixer with its IF pins at AC ground
       reads +3.41 dBm, 3.2 dB above itself with the IF load (+0.19 dBm): most of the IM3 is made
       where the IF swings on the switches' drains and the PMOS feeds. With the IF load in place
       the quad driven by the pair's differential lines reads -0.51 dBm, the cubic model's
       figure (-0.52 dBm), and adding the pair's common-mode lines at 10 and 20 MHz brings it to
       +0.06 dBm (the 2 f lines move it 0.1 dB): the pair's even-order current at the tones'
       difference moves the quad's current, and the quad's conversion moves with it (13.8% per mA
       at tt), which puts sidebands of the fundamental on the IM3 lines. The model now has that
       path (hoplin/model.py): the gm run at the specification's tones gives the common-mode line
       q2 A^2 (3.2 mA/V^2 at tt; it depends on the spacing, since the RF gates see Rb beside the
       coupling capacitor at 10 MHz), and the quad run, with the IF load in place, a third level
       with 40 uA of common-mode current added gives the conversion's slope c1'. With the model
       bench so changed (`signoff sim signoff/hoplin.toml model` at each corner, extracted): the
       model's IIP3 reads +0.00, -0.23, -0.60 and +0.02 dBm against the transistors' +0.19, +0.04,
       -0.51 and -0.24 dBm, 0.19, 0.28, 0.09 and 0.25 dB apart, within the 1 dB at every corner;
       the gain agreement is unchanged (0.02 to 0.06 dB). The specification's iip3 row holds
       (-0.60 dBm at ss_hot against -4 dBm); its 0 dBm stretch, which the optimistic model of
       attempt 2 met, is now missed at ss_cold and ss_hot. The bench grew from about 12 to about
       16 minutes a corner (the gm run's two 230 ns transients and the quad's third run).
33. **The model fault took three slips.** The model's IIP3 has about 5.5 dB over the
    specification's -4 dBm at its worst corner (+0.52 dBm at ss_cold), so the slip must cost that
    much while the operating point holds (design review T3). Tried, each alike in the schematic
    and the layout script:
    1. the degeneration length shared by Rs, RSR and RNB set to 0.5 um instead of 1.7 um: the
       redrawn layout lost LVS (the shorter Rs row moved a shape; net pre merged with VSS, xgm.ga
       gone), so its extracted model figure (-0.71 dBm at ss_hot, gain +3.3 dB) is void; on the
       schematic the model read -0.13 dBm at ss_hot, short of the limit, and M1's margin fell to
       0.096 V, so the operating point did not hold either;
    2. the same width set tenfold (Rs 200 um, the replicas 5 um): refused by the layout script
       (Metal2 runs of sr and vbn cross);
    3. the RF pair's sources tied (tests/faults/rf_sources_tied.patch): side b's devices and its
       Rs on side a's source net, and in the layout script the two Metal2 source straps drawn as
       one. At DC the two Rs in parallel carry both sides' current with the same drop, so nothing
       moves; for the differential signal the shared source is a virtual ground and the
       degeneration is gone. On the faulted copy (`signoff run signoff/hoplin_layout.toml --only
       drc,lvs`, then `signoff sim signoff/hoplin.toml model` and `bias` at tt and ss_cold, all on
       the extracted faulted copy): DRC and LVS pass; the bias rows read as on the mixer itself to
       the fourth digit (I0 2.0569 and 1.9241 mA, M1's margin 0.1906 and 0.1093 V, switch Vds
       0.3113 and 0.2626 V at tt and ss_cold); the model's IIP3 reads -4.97 dBm at tt and
       -6.45 dBm at ss_cold (transistors' own two-tone -6.02 and -7.00 dBm) with the gain up to
       10.6 and 12.2 dB, and fails the row iip3 at both. On the schematic at ss_cold: -6.20 dBm.
       With the model of item 32's fourth attempt, on the same faulted copy at ss_cold: -7.45 dBm
       (transistors -7.00 dBm). Kept as the [[fault]] that the row iip3 must catch.

## CI time with the model

34. **The wake bench timed out** (.ci/run on a clean clone of commit 359818f, run beside the
    records' four ngspice runs: load 12 on 8 cores; 79 minutes in all, the spec part 73): "ngspice
    had not finished after 30 minutes" at every corner, signoff's default limit for one run. The
    wake run takes about 17 minutes on a machine that CI alone loads (earlier CI runs), and the
    model bench adds four runs of about 10 minutes each. Fix: the wake bench is given 60 minutes
    (`minutes` in signoff/hoplin.toml); nothing else about it changed. In that run the planted
    faults were both caught and every other row read as before.

## Sign-off time (design review C1)

35. **Sign-off took 60 minutes on an idle 8-core machine and about 460 CPU-minutes on a loaded
    one** (.ci/run on a clean clone of e1d6baf; the specification's check aims at 30 minutes, and
    CI may run on 2 cores). Cause: every bench simulates the extracted mixer (404 MOS instances,
    item 27), and several runs were longer than their figures need; the model bench runs twice
    (its rows, and the planted model fault at four corners). Fix: each run cut to what its figure
    needs, nothing eased (every row, corner, sample count, planted fault and the netlist kept).
    Every cut was run on the extracted netlist (`signoff sim signoff/hoplin.toml BENCH --corner
    C` in a copy of the tree with the cut, on 2026-12-25), at tt and at the row's worst corner,
    against the same bench uncut (run the same day), or the uncut run's own record read over the
    new window ("record"), or, for wake and pd at both corners and twotone at ss_hot, the CI run
    on 5a33037 (the same netlist and benches as e1d6baf):

    | bench | before | after | tt: before, after | worst corner: before, after |
    |---|---|---|---|---|
    | conv | 200 ns, DFT 100 to 200 ns | 70 ns, DFT 60 to 70 ns | gain 5.160 dB, +0.003 dB (record); power 7.705 mW, +0.010 mW (record) | ff_hot: gain 4.019 dB, +0.005 dB (record); ss_hot +0.002 dB |
    | noise | 200 ns, its gain from 100 to 200 ns | 70 ns, 60 to 70 ns | NF follows the gain read: see the CI run below | |
    | conv_mm | 110 ns, DFT 60 to 110 ns | 40 ns, DFT 30 to 40 ns | gain from 30 to 40 ns +0.010 dB against 100 to 200 ns (record) | ss_hot, the row's corner: +0.005 dB against 100 to 200 ns (record) |
    | offset0 | 90 ns, mean 60 to 90 ns | 40 ns, mean 30 to 40 ns | -0.0967 mV, -0.0963 mV (record) | ss_cold: -0.1164 mV, -0.1159 mV (record) |
    | bias | 100 ns, window 60 to 100 ns | 90 ns, 60 to 90 ns | I0 +0.0004 mA, margin +0.0001 V, switch Vds and offset unchanged (record) | ss_cold: the same |
    | offset (mismatch) | 100 ns, window 60 to 100 ns | 90 ns, 60 to 90 ns | 4 samples: I0 +0.0004 mA, margin at most +0.0001 V, offset within 0.0007 mV (records) | ss_cold, 4 samples: the same |
    | pd | edge at 101 ns, mean 601 to 700 ns | edge at 31 ns, mean 531 to 630 ns | 0.0501 uA, 0.0501 uA | ff_hot: 0.6695 uA, 0.6695 uA |
    | wake | edge at 100 ns, 2.1 us after it, 15 ps ceiling | edge at 60 ns, 2.0 us after it (the specification's least), 20 ps | 0.14 us, 0.14 us | ss_cold: 0.18 us, 0.18 us |
    | twotone | 10 ps ceiling | 15 ps | +0.188 dBm, +0.197 dBm | ss_hot: -0.642 dBm, -0.631 dBm |
    | model | gm run 2 x 230 ns, DFT 30 to 230 ns; conv run 110 ns, DFT 60 to 110 ns | gm 2 x 130 ns, least squares over 30 to 130 ns; conv 70 ns, 60 to 70 ns | IIP3 +0.0014, -0.0003 dBm; conv 5.1612, 5.1630 dB; model_gain 0.0326, 0.0309 dB; agreement 0.185, 0.187 dB | ss_hot: IIP3 -0.5991, -0.6000 dBm; conv 4.8685, 4.8694 dB; model_gain 0.0542, 0.0534 dB; agreement 0.087, 0.087 dB |
    | model | comparison two-tone at 10 ps | 15 ps, as the twotone bench | moves with the twotone bench's upper level: see the CI run below | |

    ("record": the uncut run's record read over the new window; a transient is causal, so a run
    that stops at the window's end reads the same up to the last steps' control.) The time-step
    study at tt (user CPU seconds; the runs of a group under like load on one machine, those of wake at
    the same time, the conv runs on an earlier machine of the same day): conv at 5, 10, 15 and
    20 ps read 5.1685, 5.1629, 5.1525 and 5.1312 dB in 98, 45, 31 and 29 s (kept at 10 ps: 15 ps
    reads 0.010 dB low for a third less time, and the gain rows gain nothing from it; maxord 3 in
    place of 2 changed no figure); the two-tone at 5, 10, 15 and 20 ps read +0.186, +0.188,
    +0.197 and -0.67 dBm (item 27), 10 and 15 ps in 549 and 415 s (15 ps taken: within 0.011 dB
    of 5 ps at tt and ss_hot); wake at 10, 15 and 20 ps read 0.14 us each in 2068, 1464 and
    1184 s, its final gain 5.160, 5.149 and 5.128 dB (20 ps taken: the figure is the time to
    within 1 dB of final, which reads the same; ss_cold reads 0.18 us at 15 and 20 ps). gear
    stays: SG13G2's models need it, and reltol stays 1e-4 (item 27).

    Cuts tried and not taken:
    - least squares in place of the two-tone's 200 ns DFT (hoplin.measure.tones_lsq, fitted to
      the IF lines that the record holds, from the 5 MHz grid to 3.7 GHz): windows of 80 ns or
      less failed the 3:1 slope check or could not separate the lines, and windows of 100 to
      200 ns read +0.03 to +0.09 dB (tt) and -0.10 to -0.23 dB (ss_hot) off the DFT over 100 to
      300 ns, so the twotone bench and the model's comparison two-tone keep 300 ns and the DFT
      (item 28 shows where the figure settles);
    - the quad runs of the model bench shorter than 125 ns: the quad's cubic c3 read from
      25 ns windows starting at 40, 50, 60 and 75 ns lies 10.6% low, 10.9% high, 6.1% low and
      3.6% high of the window from 100 ns, which moves the model's IIP3 by +0.46, -0.48, +0.28
      and -0.16 dB at tt (the same at ss_hot), so they keep 125 ns;
    - the offset bench at 40 ns with the offset0 bench's window: its offset reads within 0.02 mV,
      but I0 +0.008 mA and M1's margin +0.7 mV over 30 to 40 ns;
    - a shorter pd window: the sleep current still falls over it (tt, 10 ns means from 500 to
      590 ns after the edge: 0.0534 to 0.0477 uA), so a 10 ns window reads 6% high; it keeps
      the 99 ns window of the specification's definition;
    - the model's gm run shorter than 130 ns: 30 to 110 ns reads within 0.0015 dB, 30 to 90 ns
      +0.007 dB with g3 1% off; 130 ns gives the tones' difference line one whole period.
    The model bench stays far above the 6 minutes a corner aimed at for it: 1057 s
    (tt, loaded machine, 17.6 minutes, against 1399 s uncut); its share is the quad's three runs
    of 125 ns, the comparison two-tone of 300 ns and the two gm runs of 130 ns.

    The longest benches (wake, then model) are listed first in signoff/hoplin.toml, in case
    signoff started runs in the order listed; it does not: in the CI run below conv and noise
    started first, model 2 minutes and wake 2.3 minutes later, once the first conv runs were done.

    The CI run with every cut (.ci/run on a clean clone of df7d3da, empty HOME, 8 cores, beside
    nothing else): green, 80.8 minutes of wall and 474.9 CPU-minutes (user 28417 s, system 79 s,
    `/usr/bin/time`); signoff's spec part 2944 s, its planted faults 1889 s (all three caught).
    Every figure of the results table lies within 0.013 dB (dBm; power 0.010 mW, offsets
    0.0005 mV, currents 0.001 mA, margins 0.14 mV) of the CI run on 5a33037: gain +0.001 to
    +0.006 dB, NF -0.010 to 0 dB, the transistors' two-tone +0.009 to +0.011 dBm (the 15 ps
    ceiling), the model's IIP3 -0.003 to -0.001 dBm, model_gain -0.003 to -0.001 dB, the IIP3
    agreement -0.013 to +0.012 dB (it follows the two-tone's ceiling), wake, startup, duty and
    the pulse unchanged, pd within 0.0001 uA. The bench table of that run, made by
    docs/run_times.py from its folders (each run's wall from the oldest to the newest file in its
    folder; every run is one ngspice thread, and the sum of the walls, 28997 s, is within 2% of
    the whole run's CPU time, so it stands for each bench's CPU time):

    | stage and bench | runs | wall a run, s (least to most) | sum of walls, s |
    |---|---|---|---|
    | hoplin:spec/wake | 4 | 1264 to 1285 | 5089 |
    | hoplin:spec/offset | 48 | 102 to 108 | 5002 |
    | hoplin:spec/model | 4 | 1126 to 1313 | 4777 |
    | hoplin:faults/rf_sources_tied/run/spec/model | 4 | 760 to 1020 | 3597 |
    | hoplin:spec/pd | 4 | 479 to 533 | 2007 |
    | hoplin:spec/twotone | 4 | 470 to 587 | 2004 |
    | hoplin:faults/ibias_path_closed_in_pd/run/spec/pd | 4 | 407 to 445 | 1697 |
    | hoplin:spec/conv_mm | 24 | 47 to 75 | 1197 |
    | hoplin:spec/duty | 4 | 281 to 293 | 1150 |
    | hoplin:spec/noise | 4 | 137 to 147 | 572 |
    | hoplin:spec/conv | 4 | 113 to 136 | 516 |
    | hoplin_layout:spec/conv | 4 | 117 to 145 | 515 |
    | hoplin:spec/bias | 4 | 101 to 126 | 435 |
    | hoplin:spec/offset0 | 4 | 46 to 54 | 194 |
    | hoplin:faults/lo_feed_under_rf_gate/run/spec/offset0 | 4 | 43 to 53 | 183 |
    | hoplin:spec/startup | 4 | 15 to 16 | 63 |
    | all | 128 | | 28997 |

    Simulated time a run and why: wake 2.06 us (2.0 us after the edge, the specification's
    definition); pd 630 ns (the sleep current from 500 ns after the edge, the definition, over
    99 ns of whole LO periods); duty 10.04 us (sleeps of 20, 100 and 300 ns and a long one, each
    wake settled: its rows' definitions, not cut); twotone 2 x 300 ns (settled from 100 ns, item
    28, then 200 ns for the 5 MHz bins); model: lo 60 ns, gm 2 x 130 ns, quad 3 x 125 ns, conv
    70 ns, two-tone 300 ns, with .op, .ac and .noise runs; conv and noise 70 ns, conv_mm 40 ns,
    bias and offset 90 ns, offset0 40 ns, startup 3.4 us at a 2 ns ceiling.

    The CI run on 5b276c3 (the same benches, with the pending rows below and docs) read every
    figure of the table the same (spec/values.csv identical) in 80.5 minutes and 473.3
    CPU-minutes (user 28322 s, system 77 s): spec part 2916 s, planted faults 1898 s.

    Missed: 40 minutes on 8 cores (80.8) and 200 CPU-minutes (474.9), and the 30-minute aim
    (signoff/pending, row ci_time).
    Arithmetic: the wake bench (85 CPU-minutes) and the model bench with its planted fault (140)
    alone exceed 200; with the offset bench's 48 samples (83) and the pd bench with its fault
    (62) they make 370 of the 475. No window or step left in them can be cut further without
    moving a figure or leaving the specification's definition (the tables above), so the budget
    needs fewer device instances to simulate (the extraction's 404 MOS instances, item 27) or a
    planted model fault that a shorter bench catches; neither is done here. The run took longer
    than the one on e1d6baf that design review C1 quotes (60 minutes on an idle machine): the same benches
    run about 1.6 times slower a run on this machine (pd 479 to 533 s a run here against 323 s
    there, offset 102 to 108 s against 60 s).

## The reduced extracted netlist (design review N1 to N4 and N6)

Every bench of signoff/hoplin.toml now simulates build/reduced/hoplin.spice: Magic's netlist of
the drawn mixer (`make extracted`: `signoff extract signoff/hoplin_layout.toml hoplin`) with each
device's parallel fingers written as one instance of the finger with m equal to their count and
the fingers' mean junction areas and perimeters on each net (layout/reduce.py, which refuses a
netlist that Magic did not write and checks its own output); 404 MOS instances become 60, and
every capacitor, resistor and kit device stays as Magic wrote it. signoff takes it through
`library.extracted` and checks it against the schematic and Magic's capacitance.
signoff/hoplin_layout.toml keeps signoff's own extraction for DRC, LVS and its drawn-gain row.

36. **The two-tone read 0.78 dB low on the reduced netlist** (`signoff sim signoff/hoplin.toml
    twotone --corner tt` on commit a3afee7, 2026-12-26: -0.580 dBm against +0.197 dBm on Magic's
    netlist in the CI run on df7d3da; the model bench at tt read its own two-tone -0.373 dBm and
    the model's IIP3 -0.093 dBm, against +0.195 and -0.0003 dBm there). Cause: not the circuit.
    m copies of a finger with the fingers' mean junctions are the fingers (tests/test_netlist.py
    runs 40 fingers against one instance with m = 40 on ngspice: equal ids, vdss and noise), but
    under the same time-step ceiling the transient of 60 instances takes other steps than that of
    404, and the two-tone's IM3, 80 dB under its tones, follows the step error (item 35's step
    study found it on Magic's netlist at 20 ps). Hand runs of the twotone bench's own deck at tt
    (signoff's deck with its ceiling changed, one thread each, 2026-12-26):

    | netlist | ceiling | IIP3, dBm (worse side) | CPU s |
    |---|---|---|---|
    | reduced | 5 ps | +0.1857 | 132 |
    | reduced | 10 ps | +0.0675 | 72 |
    | reduced | 15 ps | -0.5803 | 75 |
    | Magic's, a finger an instance | 5 ps | +0.1857 | 775 |
    | Magic's, a finger an instance | 15 ps | +0.1966 | 280 |

    At 5 ps every figure that the two print agrees to the fourth decimal (both sides at both
    levels, the IM3 slope 3.0017, the tones' gain 5.1838 dB). Fix: every two-tone transient runs
    at a 5 ps ceiling: the twotone bench, the model bench's fit runs (lo, gm, quad: at 10 ps its
    IIP3 read 0.09 dB low) and its comparison two-tone, and the records' sweep and mismatch decks.
    The model bench at tt then reads IIP3 -0.0053 dBm, its two-tone +0.1844 dBm (agreement
    0.190 dB) and its gain 5.1955 dB against conv's 5.1628 dB (0.033 dB). The conv bench and the
    others keep their ceilings, where the reduced netlist reads as Magic's: conv 5.1628 against
    5.1629 dB, noise 9.4138 against 9.4137 dB, bias I0 2.0573 mA and M1's margin 0.1907 V as
    there (tt). The reduced netlist's 5 ps two-tone (132 s) still takes half the time of Magic's
    netlist at 15 ps (280 s on an idle core; 470 to 587 s in the CI run on df7d3da).

37. **The bias bench refused the reduced netlist** (`signoff sim signoff/hoplin.toml bias
    --corner tt` on a first form of a3afee7: "m=40 is not supported outside an extracted
    netlist's MOS"): design review N2's case, after the probes had learnt m. They read m only in a
    file whose first line says that an extraction wrote it, and signoff hands a command bench one
    file of its cells whose first line is its own ("* The cells of bench bias"), with the
    extraction's line ("* hoplin, extracted by the project") below it. Fix: hoplin/netlist.py
    reads m in a subcircuit whose .subckt line follows an extraction's line with only comments
    between, and still refuses it anywhere else (tests: a bench's file of cells, a schematic that
    includes an extraction, m on a resistor, a fractional m).

38. **Every figure on the reduced netlist beside Magic's** (design review N1 and N6; the issue's
    equality table). "Reduced" is the CI run on cdc460c (.ci/run on a clean clone, empty HOME,
    2026-12-26, 8 cores, nothing else running: the README's results table); "Magic's" is the CI
    run on df7d3da (the same rows on Magic's netlist, one MOS instance a finger; d8ed03f reads the
    same). The bound: 0.01 dB, 0.01 dBm, 0.01 us, 0.1 mV, 0.01 mA, 0.001 V or the unit's equal,
    or the difference explained. Magic's figures are the results table's as that run printed
    them (four significant digits where the table has no more).

    | row | tt: reduced / Magic's | ss_cold | ss_hot | ff_hot | within the bound |
    |---|---|---|---|---|---|
    | conv_gain (and mixes_tt, conv_gain_budget, conv_gain_drawn's own run unchanged), dB | 5.1628 / 5.163 | 6.1929 / 6.193 | 4.8691 / 4.869 | 4.0246 / 4.025 | yes |
    | nf_dsb (nf_budget, nf_dsb_stretch), dB | 9.4138 / 9.414 | 8.2305 / 8.23 | 10.2048 / 10.2 | 10.3971 / 10.4 | yes |
    | iip3 (model; iip3_stretch), dBm | -0.0053 / -0.0003 | -0.2387 / -0.2343 | -0.6000 / -0.6 | +0.0080 / +0.0152 | yes: -0.005, -0.004, 0.000, -0.007 |
    | model_gain, dB | 0.0327 / 0.0309 | 0.0554 / 0.0541 | 0.0554 / 0.0534 | 0.0200 / 0.0181 | yes |
    | model_iip3_agreement, dB | 0.1896 / 0.1956 | 0.2804 / 0.2889 | 0.0845 / 0.0961 | 0.2474 / 0.241 | at ss_hot 0.0115 over: the two-tone's ceiling, below |
    | wake, us | 0.14 / 0.14 | 0.18 / 0.18 | 0.16 / 0.16 | 0.11 / 0.11 | yes |
    | pd_current, uA | 0.0501 / 0.0501 | 0.0342 / 0.0342 | 0.0554 / 0.0554 | 0.6695 / 0.6695 | yes |
    | startup, us | 0.083 / 0.083 | 0.0966 / 0.0966 | 0.0969 / 0.0969 | 0.0834 / 0.0834 | yes |
    | power, mW | 7.715 / 7.715 | | | | yes |
    | bias_i0, mA | 2.0573 / 2.057 | 1.9245 / 1.925 | 1.9201 / 1.92 | 2.1536 / 2.154 | yes |
    | bias_m1_margin, V | 0.1907 / 0.1907 | 0.1093 / 0.1093 | 0.1221 / 0.1221 | 0.2517 / 0.2517 | yes |
    | bias_sw_vds, V | 0.3113 / 0.3113 | 0.2626 / 0.2626 | 0.2348 / 0.2348 | 0.3946 / 0.3946 | yes |
    | twotone_iip3 (and its two budget rows), dBm | +0.1857 / +0.1966 | +0.0299 / +0.0443 | -0.6455 / -0.6305 | -0.2381 / -0.2245 | no: 0.011 to 0.015 lower, the ceiling, below |
    | duty_wake, us | 0.241 / 0.241 | 0.291 / 0.291 | 0.2739 / 0.2739 | 0.193 / 0.193 | yes |
    | duty_sleep, uA | 1.0246 / 1.025 | 1.7433 / 1.743 | 1.3738 / 1.374 | 1.8836 / 1.883 | yes |
    | wake_pulse_min, ns | 59.846 / 59.84 | 83.073 / 83.07 | 78.866 / 78.87 | 45.268 / 45.27 | yes |
    | wake_pulse_max, ns | 59.949 / 59.95 | 86.394 / 86.39 | 79.022 / 79.02 | 45.303 / 45.3 | yes |
    | offset_systematic, mV | -0.0963 / -0.0963 | -0.1159 / -0.1159 | -0.1125 / -0.1125 | -0.0801 / -0.0801 | yes |
    | hoplin_layout: drc, lvs, pex, conv_gain_drawn | the same | | | | yes: signoff's own extraction, unchanged |

    The two-tone: Magic's netlist was run at a 15 ps ceiling, the reduced one at 5 ps (item 36).
    At tt Magic's netlist at 5 ps reads +0.1857 dBm, the reduced figure to the fourth decimal
    (hand run, item 36); at ss_cold, ss_hot and ff_hot it reads +0.0299, -0.6455 and -0.2381 dBm,
    and every other figure that the twotone post script prints (both sides at both levels, the
    slope, the tones' gain) equals the reduced netlist's in this CI run to the fourth decimal
    (hand runs of the CI run's own decks at each corner with Magic's netlist in place of the
    reduced one, 2026-12-26, 814 to 1029 CPU-s each). The model's IIP3 agreement follows its own
    two-tone, run at the same ceilings.

    The mismatch rows, side by side (24 fixed-seed samples each; signoff's seeds):

    | row | reduced | Magic's |
    |---|---|---|
    | offset, tt, mean +/- 3 sigma, mV | -10.23 to +12.10 | -8.96 to +8.17 |
    | bias_i0_mismatch, tt, mA | 1.669 to 2.458 (missed) | 1.806 to 2.247 (met) |
    | bias_i0_mismatch, ss_cold, mA | 1.574 to 2.285 (missed) | 1.694 to 2.098 (missed) |
    | bias_m1_margin_mismatch, tt, mean - 3 sigma, V | 0.1407 | 0.1414 |
    | bias_m1_margin_mismatch, ss_cold, V | 0.0755 (missed) | 0.0761 (missed) |
    | conv_gain_mismatch, ss_hot, least to greatest sample, dB | 4.436 to 4.989 | 4.708 to 4.946 |

    Reading: the circuit is the same, the mismatch model is not. One instance with m takes one
    draw: the kit scales its threshold and mobility sigma by 1/sqrt(m l w), so those keep the
    spread of the fingers, but its absolute width and length errors (4 nm and 2 nm a draw) no
    longer average over the fingers, as they do over Magic's 40 instances of M1 (and as they did
    over the schematic's four instances M1A to M1D). Hand run (`signoff sim signoff/hoplin.toml
    offset --corner tt -j 4` in a copy of cdc460c's tree whose reduced netlist leaves M1's and
    M2's 80 fingers as Magic wrote them, everything else reduced): I0 1.795 to 2.310 mA (sigma
    0.086 mA against 0.132 mA reduced and 0.074 mA on Magic's netlist), M1's margin 0.1328 V,
    offset -11.15 to +11.97 mV. So the one draw of M1 and M2 makes most of I0's added spread:
    the length error of 2 nm a draw is 1.5% of M1's 0.13 um channel, and I0, the remainder of
    M1's 3.0 mA after the bleed, moves by about 1.5 times M1's relative change. The offset's
    added spread lies elsewhere (it stays about 12 mV with M1 and M2 finger by finger), among the
    other merged devices; which of them was not separated here. The reduced netlist reads the
    wider spread, the safe side. bias_i0_mismatch, met at tt on Magic's
    netlist, misses there on the reduced one; the row was already pending for ss_cold, and its
    pending reason now gives both corners on both netlists. Nothing was mended in the circuit: the
    drawn mixer is unchanged, and the figures on Magic's netlist stand beside it. The records'
    100 samples at ss_hot (docs/records.md, both records side by side) read the same way: gain
    mean 4.856 dB on both, sigma 0.079 against 0.062 dB; IIP3 at mean - 3 sigma -1.22 against
    -1.09 dBm.

    Time (the same CI run on cdc460c): .ci/run took 17.2 minutes of wall (1033 s) and 85.6
    CPU-minutes (user 5084 s, system 55 s, `/usr/bin/time` over the whole run): the sign-off's
    spec part 522 s, its planted faults 495 s (all three caught), beside the drawn mixer's run.
    Against the plan's budget (architecture, Part 2: the two mixer configurations at most 150
    CPU-minutes, the whole of CI 30 minutes on 8 cores): met, and the 2-core estimate is about
    85.6 / 2 = 43 minutes. Bench table (docs/run_times.py on the run's folders; the sum of the
    runs' walls, 5499 s, within 7% of the run's CPU time):

    | stage and bench | runs | wall a run, s (least to most) | sum of walls, s |
    |---|---|---|---|
    | hoplin:spec/model | 4 | 261 to 271 | 1059 |
    | hoplin:spec/wake | 4 | 229 to 288 | 1041 |
    | hoplin:faults/rf_sources_tied/run/spec/model | 4 | 233 to 249 | 967 |
    | hoplin:spec/twotone | 4 | 136 to 143 | 557 |
    | hoplin:spec/offset | 48 | 10 to 14 | 555 |
    | hoplin_layout:spec/conv | 4 | 84 to 110 | 379 |
    | hoplin:faults/ibias_path_closed_in_pd/run/spec/pd | 4 | 49 to 58 | 219 |
    | hoplin:spec/pd | 4 | 44 to 54 | 200 |
    | hoplin:spec/conv_mm | 24 | 5 to 7 | 145 |
    | hoplin:spec/duty | 4 | 33 to 36 | 140 |
    | hoplin:spec/noise | 4 | 18 to 20 | 75 |
    | hoplin:spec/conv | 4 | 14 to 18 | 65 |
    | hoplin:spec/bias | 4 | 11 to 12 | 46 |
    | hoplin:faults/lo_feed_under_rf_gate/run/spec/offset0 | 4 | 5 to 6 | 22 |
    | hoplin:spec/offset0 | 4 | 5 to 6 | 21 |
    | hoplin:spec/startup | 4 | 2 to 2 | 8 |
    | all | 128 | | 5499 |

    The drawn mixer's own conv runs (hoplin_layout, Magic's netlist) are now the fourth longest
    line, at 84 to 110 s a corner against 14 to 18 s on the reduced netlist.

## The IF filter and the chain (architecture, Part 3; design review F1 to F5, N5 and N6)

The filter hoplin_gmc (cells/hoplin_gmc.spice and its four leaf blocks) and the chain hoplin_rx
(cells/hoplin_rx.spice) are judged in signoff/hoplin_rx.toml, on the drawn mixer's reduced
extracted netlist and the filter's schematic with estimated wire loads. Figures in items 39 to 45
come from `signoff sim signoff/hoplin_rx.toml BENCH --corner C` on the working tree of
2026-12-26 (one thread a run), unless the item names a CI run; the blocks' first cuts and their
development decks are described in each block's header.

39. **The volt budget at ss_cold and the noise, before sizing** (design review F2). Development
    runs of the bare pair (sg13_lv_nmos 60 um by 0.13 um a side, rppd Rs 0.5 um by 1 um, an ideal
    250 uA tail, the drains held at vcm; 2026-12-26, outside the project): Gm = 2 x the short-circuit
    output current per volt of differential input reads 0.86 mS at tt (vcm 0.70 V), 0.87 mS at
    ss_cold (vcm 0.80 V) and 0.81 mS at ss_hot; the tail node sits at 0.166 V. So vcm = V(tail) +
    I Rs + Vgs is 0.70 V at tt and 0.80 V at ss_cold, where it leaves the PMOS load 1.08 - 0.80 =
    0.28 V: the plan's 0.25 V. The loads were then taken long (2 um) for their output conductance:
    at 125 uA and 0.3 to 0.4 V of Vsd a 160 um by 2 um PMOS reads 10 to 16 uS at tt against 25 to
    38 uS at 0.5 um (the same runs). Noise: at about 6.4/Gm a unit, eight unit-noise powers at f0
    give 8 x 4 k T 6.4 / 0.86 mS, 31 nV/sqrt(Hz) at tt; the row is 35. The filter as built reads
    32.9 nV/sqrt(Hz) at tt and 29.4 at ss_cold, but 36.5 at ss_hot and 35.2 at ff_hot (gmc_ac):
    missed at the hot corners, listed. The plan's trade holds: the noise is paid in current (about
    23 nV/sqrt(Hz) would need some 6 to 7 mW), and the filter takes 2.39 mW at tt (gmc_twotone).

40. **A unit's output conductance set the gain** (design review F1). The first unit (pair at
    L = 0.13 um, no cascode) read 70 uS at one output against Gm 0.78 mS (Gm/12): eight such
    outputs beside gm_q would cost about 4 dB of gain (the unit's development runs). Fix: NMOS
    cascodes over the pair. At L = 0.26 um they read 11.8 uS at tt (Gm/66) and the filter's gain
    -1.26 dB with Q 2.72 (gmc_ac at tt, the first whole filter): 8 g_o/Gm = 0.114 costs 0.94 dB
    and the input coupling 0.32 dB. With the cascodes at L = 0.5 um (100 um, the same W/L) the
    unit reads 10.1 uS, Gm/78 (gmc_ac's unit figure at tt); the bench's figure g_o/Gm is the
    row gmc_unit_go (at most a tenth), met at every corner.

41. **Q and gain follow the units' excess phase** (gmc_ac at tt). The longer cascodes add lag at
    their source node: Q rose to 3.38 and the gain to +0.59 dB. CL, the MIM across the two sources
    that leads Gm, was retuned: 95 fF gave Q 3.38 and +0.59 dB, 130 fF Q 3.03 and -0.34 dB, 168 fF
    Q 2.71 and -1.28 dB. The sensitivity is the plan's dQ/Q = 2 Q dphi: a tenth of a degree of
    phase at f0 is about 1% of Q. 130 fF was kept. Then the input coupling: 2 pF onto 20 kohm cost
    0.44 dB (Cac against gm_in's gate, and Rin against the source; a hand calculation at 100 MHz
    with the gate's 75 fF), 4 pF onto 40 kohm 0.22 dB and 4 pF onto 20 kohm 0.28 dB; 20 kohm was
    kept for the wake (item 46). At the four corners (after items 43, 44 and 46): Q 3.08, 2.61,
    2.87 and 3.11 and gain -0.09, -1.33, -0.49 and -0.31 dB at tt, ss_cold, ss_hot and ff_hot.
    The gain at ss_cold misses the row's -1 dB: there the loads keep about 0.35 V of Vsd, a
    unit's g_o reads Gm/62, and the units' lag is smallest. Listed with its figure; not yet
    re-tried.

42. **The tails carry 216 uA, not 250.** The reference's diode finger sits at Vds = vbn (0.25 to
    0.40 V) while the tails sit at 0.13 to 0.17 V, and the 0.5 um finger's current keeps rising
    with Vds: a tail carries 0.78 (ss_cold) to 0.92 (ff_hot) of ten times the reference (the bias
    block's development runs). Gm tends to 1/Rs, so it moves less: 0.78 mS at tt against 0.82 mS
    at 247 uA (the unit's development runs). Not mended: a diode held at the tails' Vds (a
    cascoded reference) is the fix, and it would give back some of the noise at the hot corners.

43. **A latch in the cascode bias; the operating point at ss_cold.** The cascodes' gate first came
    from inside each unit, a tenth of a load on vcmfb feeding a diode on an rppd. That closes a
    loop of the wrong sign: vcmfb high turns the cascode bias off, the units stop, the node pair
    rises and its CMFB drives vcmfb higher. At ss_cold ngspice found no operating point but by its
    transient fallback (gmc_ac: "source stepping failed"), and with the first CMFB the fallback
    once landed in the latched state (vcf2 at 0.96 V, gm_1 off, n2 0.1 V high; the CMFB's
    development runs). Fix: vcg comes from hoplin_gmc_bias (a diode at the cascodes' density on
    an rppd, fed from the reference's PMOS mirror) and no longer hangs on vcmfb; the units' port
    list gained vcg. The operating point then converges at every corner.

44. **The two common-mode loops rang in the filter** (gmc_cmfb). The CMFB designed on a lone node
    pair with ideal vcm and tails read 51 to 76 degrees there, but in the filter 40 to 46 degrees
    on n1 and about 28 to 34 on n2 at tt, with a bump in |T| near 3 to 7 MHz. Cause: the units
    couple the two pairs' common modes: a unit's tail node follows its input common mode, and the
    tail's conductance turns that into about 0.2 mS of common-mode current at its outputs; n1 to
    n2 through gm_1 and back through gm_2 (three units, about 0.6 mS each way, both inverting) is
    a positive loop, a right-half-plane pole near 10 MHz with both CMFBs open. Fix: a 0.5 pF MIM
    across each sense pair's degeneration makes the CMFB a wideband common-mode load (about 1 mS a
    node, above the 0.6 mS of coupling) from about 3 to 70 MHz, and a shorter mirror (20 um by
    0.5 um) moves its node's pole past the new crossing. The loop bench breaks each loop at its
    CMFB's output in a copy of the filter and reads Middlebrook's double injection, so the units'
    gates stay on the CMFB (a first break at the sense inputs took the Miller capacitors off the
    node and read nonsense). At tt: n1 87.6 and n2 64.1 degrees (the worse of codes 0 and 31),
    unity gain 24.6 and 29.7 MHz. The common-mode tone row (F5): on the symmetric schematic a
    common-mode EMF at f0 gives numerical zero at the differential output (about 1e-8 mV/V); over
    24 mismatch samples at tt its part in phase with the differential response spreads with sigma
    4.57 mV/V (3 sigma 13.7 mV/V, -37 dB; gmc_mm), so the no-mismatch row's limit is a tenth of
    that, 1.3 mV/V, for the drawn filter's own asymmetry, and the mismatch row's own bound is the
    project's 30 dB (31.6 mV/V). The output offset over the same samples: -7.9 to +7.1 mV at
    3 sigma (row 25 mV).

45. **The trim bank** (hoplin_gmc_trim; its development runs). Segment k is 2^k unit MIM cells a
    side with a differential series NMOS switch (half the on-resistance's loss a side), its inner
    nodes pulled to 0 V when on and lifted by a diode from the bit's inverse when off. Failures on
    the way: a long PMOS pull-up hung its channel capacitance on the inner node (code 0's residual
    170 fF, the weights no longer binary) and was a distributed RC line (about 2 uS of loss a
    node); a resistive pull-up costs 1/R a node. Figures at tt: LSB 72 fF a side, monotonic at
    every corner (DNL -0.02 to +0.07 LSB), 5.5 uS of loss a side at code 31 (9.4 uS at ss_hot,
    budget 15). Open: an off segment's inner node rises to 1.59 V at ff_hot with its switch's
    gate at 0 V, more than the 1.2 V devices' oxide is meant to hold at its peak; and at code 31
    the bank's common-mode admittance is lossy (0.35 mS a side at 100 MHz), which the CMFB loops
    see (item 44 reads them with it).

46. **The filter woke in about 1 us, and the chain's wake deck cost too much.** After a long sleep
    every filter node starts near 0 V. A development deck of the filter alone (its bench, a
    100 MHz tone of 0.1 V, PD falling at 60 ns; 2026-12-26, outside the project) read the output
    within 1 dB of final only after about 0.9 us at tt: vcm, a 1/12 replica fed with about 12 uA,
    had to charge the input coupling (then 2 x 4 pF through 40 kohm) and the CMFBs' gates, and
    gm_in's gates follow vcm with Rin Cac. Fix: the vcm replica at 1/3 (four pair fingers, RR a
    quarter, about 48 uA: 35 uA more), vcg's branch doubled (about 24 uA), Rin 20 kohm (Rin Cac
    80 ns). The same deck then reads about 0.49 us at tt, 0.43 us at ss_cold, 0.55 us at ss_hot
    and 0.67 us at ff_hot (from the edge; untrimmed code 12), the rest of it the two common-mode
    loops' large-signal settling from 0 V. The chain's wake deck (benches/rx_wake.py: wake,
    power-down current and start-up in one deck) holds about 250 MOS against the mixer's 60, and
    its 1.9 GHz signals set the step: at the configuration's reltol of 1e-4 its wake run alone
    took over 17 CPU-minutes at tt and was stopped. Hand runs of its first 400 ns at tt: 148 s at
    1e-4, 62 s at 1e-3, the per-period amplitudes over 60 to 400 ns within 2.3% (0.2 dB) of each
    other; the deck runs at 1e-3, inside the 1 dB that the wake is read against.

47. **The filter's IIP3, and so the chain's, misses by some 12 and 8 dB** (design review F4).
    The filter alone reads -7.6 dBV at tt (gmc_twotone; -5.9 dBV with the first, shorter
    cascodes and Q 2.7) against the row's +5 dBV. At f0 every node swings about as the input
    (|v2| = |v1| = |vin| for gm_1 = omega0 C), and the third-order currents of gm_in, gm_q and the
    six units of gm_1 and gm_2 all land in band, so the filter's intercept lies about 7.5 to 9 dB
    under its unit's (a behavioural model of the filter in the unit's development runs: 7.5 dB);
    the unit reads about 0 dBV (its development runs, 50 mV a tone). The unit would need about
    +12.5 dBV: heavier degeneration at the same current costs Gm and noise, and a development run
    of a unit with twice the tail fingers, a 120 um pair and Rs near 960 ohm read +11 dBV at
    0.72 mS, with vcm at 0.86 V (no headroom at ss_cold), 15.9 nV/sqrt(Hz) and twice the current.
    Not re-tried in the project: the filter's linearity is paid in power and headroom, which the
    plan's 3 mW and 1.08 V do not leave; this is the first recorded attempt. The chain: at -36 and
    -30 dBm a tone the IM3 first rose 3.33 to 3.61 dB per dB (a 10 ps ceiling, 70 to 220 ns, and
    at 5 ps over 100 to 250 ns at -42 and -36 dBm alike); with the lines fitted over 100 to 250 ns
    beside the LO feedthrough and the RF tones it reads 3.16 and 3.17 and the chain's IIP3
    -12.32 dBm at tt (rx_twotone), against -4 dBm. The cascade with the mixer's own two-tone at
    the chain's tones (the mixer alone, its IF loaded by the filter's 80 fF a side, the chain's
    tones at -36 and -30 dBm, one fit over 100 to 300 ns at a 5 ps ceiling; development runs):
    -1.18, -1.44, -1.98 and -1.49 dBm at tt, ss_cold, ss_hot and ff_hot, about 1.3 dB under its
    two-tone at 10 MHz spacing (the twotone bench), as the plan expected. The cascade,
    1/A^2 = 1/A_mixer^2 + G^2/A_filter^2 (EMF amplitudes, coherent IM3, G the mixer's gain into
    the filter: rx_conv's if_gain_db), against the chain's own two-tone; the filter's and the
    chain's figures and G from the sign-off run of hoplin_rx on the working tree of 2026-12-26
    (the CI run on 5896cb1 reads the same figures):

    | corner | mixer at the chain's tones, dBm | filter, dBV | G, dB | cascade, dBm | chain measured, dBm |
    |---|---|---|---|---|---|
    | tt | -1.18 | -7.52 | 5.62 | -12.50 | -12.32 |
    | ss_cold | -1.44 | -6.03 | 6.70 | -12.14 | -12.14 |
    | ss_hot | -1.98 | -6.58 | 5.34 | -11.46 | -11.24 |
    | ff_hot | -1.49 | -9.23 | 4.44 | -13.02 | -11.65 |

    The filter sets the chain's intercept at every corner; at ff_hot the chain reads 1.4 dB above
    the coherent sum (the two IM3s partly cancel there). The mixer's line measured at its IF nets
    inside the chain rose only 1.6 dB per dB (something at those nets that does not scale as IM3,
    not found); its figure is not used.

48. **The first CI run with the chain failed, and took 180.6 CPU-minutes** (.ci/run on a clean
    clone of 8853aac, empty HOME, 2026-12-26, 8 cores, nothing else running: 25.7 minutes of
    wall, user 10745 s and system 88 s). The filter's planted fault was aimed at the gain row, and
    signoff refused it: "spec:gmc_gain fails without the fault too, so it can catch nothing" (the
    row is pending at ss_cold). Fix: the fault is caught by the Q row, which holds at every corner
    without it (a hand run of the patched copy at tt: Q 1.55 against 3.08, gain -6.26 dB, the
    output's common mode 0.677 V as on the filter itself). The time: the plan's budget is 180
    CPU-minutes for the whole of CI; the chain's configuration took about 87 of them (its share,
    9037 of 18814 s, of the runs' summed walls, applied to the run's CPU time; docs/run_times.py
    on the run's folders, walls under a load of three configurations side by side: rx_wake 747 to 930 s a corner, rx_twotone 592 to 639 s, the 24
    mismatch samples 23 to 59 s each, gmc_twotone, rx_conv and rx_noise 131 to 164 s). Cuts, each
    keeping its figure: a mismatch sample runs only the operating point and the two .ac points at
    f0 that its rows read (no wide sweep, no noise, no unit run), and the chain's noise bench reads
    the mixer's gain over the conv bench's 60 to 70 ns in place of 90 to 100 ns.

49. **CI with the three configurations** (.ci/run on a clean clone of 5896cb1, empty HOME,
    2026-12-26, 8 cores, nothing else running): green, 24.9 minutes of wall (1494 s) and 175.3
    CPU-minutes (user 10434 s, system 82 s): within the plan's 30 minutes and 180 CPU-minutes
    (design review N6), 2 to 3% under the second. hoplin ends SIGNOFF OPEN, hoplin_layout SIGNOFF
    PASS, hoplin_rx SIGNOFF OPEN (only its four listed rows fail); the four planted faults are
    caught at every corner (gm_q_two_units: Q 1.42 to 1.59 against 2.4). Under three configurations
    side by side every bench's wall runs about twice its time alone (the mixer's model bench 535 to
    563 s a corner against 261 to 271 s in the CI run on cdc460c), so the runs' summed walls
    (18178 s) exceed the CPU time; the chain's benches take 48% of that sum, about 84 CPU-minutes.
    A 2-core machine would need about 175.3 / 2 = 88 minutes, inside CI's 120. Bench table
    (docs/run_times.py on the run's folders):

    | stage and bench | runs | wall a run, s (least to most) | sum of walls, s |
    |---|---|---|---|
    | hoplin_rx:spec/rx_wake | 4 | 725 to 933 | 3388 |
    | hoplin_rx:spec/rx_twotone | 4 | 578 to 630 | 2422 |
    | hoplin:spec/model | 4 | 535 to 563 | 2174 |
    | hoplin:spec/wake | 4 | 431 to 588 | 2116 |
    | hoplin:spec/offset | 48 | 21 to 29 | 1198 |
    | hoplin:faults/rf_sources_tied/run/spec/model | 4 | 221 to 252 | 942 |
    | hoplin_rx:spec/gmc_mm | 24 | 23 to 53 | 875 |
    | hoplin:spec/twotone | 4 | 200 to 209 | 825 |
    | hoplin_layout:spec/conv | 4 | 153 to 183 | 646 |
    | hoplin_rx:spec/gmc_twotone | 4 | 133 to 162 | 605 |
    | hoplin_rx:spec/rx_conv | 4 | 138 to 166 | 595 |
    | hoplin_rx:spec/rx_noise | 4 | 114 to 131 | 492 |
    | hoplin:spec/pd | 4 | 93 to 112 | 425 |
    | hoplin:spec/conv_mm | 24 | 9 to 14 | 282 |
    | hoplin:faults/ibias_path_closed_in_pd/run/spec/pd | 4 | 48 to 63 | 225 |
    | hoplin:spec/duty | 4 | 43 to 59 | 210 |
    | hoplin_rx:spec/gmc_ac | 4 | 38 to 55 | 186 |
    | hoplin:spec/noise | 4 | 31 to 36 | 135 |
    | hoplin:spec/conv | 4 | 29 to 31 | 119 |
    | hoplin:spec/bias | 4 | 26 to 30 | 111 |
    | hoplin_rx:spec/gmc_cmfb | 4 | 15 to 17 | 65 |
    | hoplin_rx:faults/gm_q_two_units/run/spec/gmc_ac | 4 | 15 to 17 | 65 |
    | hoplin:spec/offset0 | 4 | 7 to 9 | 33 |
    | hoplin:faults/lo_feed_under_rf_gate/run/spec/offset0 | 4 | 7 to 9 | 31 |
    | hoplin:spec/startup | 4 | 3 to 4 | 15 |
    | all | 184 | | 18178 |

    The mixer's figures in this run equal those of the CI run on cdc460c (the README's table is
    unchanged but for its run). The chain's wake deck is now the longest line: its wake run alone
    is 2 us of some 250 MOS at the 1.9 GHz signals' step.

## The trim code across supply and temperature

50. **The documents implied that a trim code holds f0 over supply and temperature; it does not.**
    The README gave f0 100 MHz after trim and its filter table gmc_f0 and rx_gain met at four
    corners, but every one of those benches runs the trim search again at its own corner, and
    nothing said that t0..t4, static pins, hold f0 only where their code was found. Cause:
    f0 = 3 Gm/(2 pi C) with Gm = 1/(Rs + 1/gm), and both 1/gm and the rppd's resistance move with
    temperature and supply; a static code cannot follow them. Hand runs of 2026-12-26 (outside
    the project's benches, through a scratch copy of signoff/hoplin_rx.toml with two more corners,
    ss and ff at 1.2 V and 27 C with wcs and bcs passives): the trim search's own deck
    (hoplin/trim.py, all 32 codes) on the filter's schematic finds code 12 at tt, 8 at ss and 19
    at ff (f0 99.99, 98.99 and 99.90 MHz). Held, code 8 reads f0 101.53 MHz at ss_cold and
    93.65 MHz at ss_hot, and code 19 92.60 MHz at ff_hot, against gmc_f0's 98 to 102 MHz; there
    the filter's gain at 100 MHz reads -1.17 and -1.33 dB (peak -0.57 and -0.45 dB), against
    -0.54 and -0.37 dB with the code found at the corner. The chain (rx_conv's deck on the
    extracted mixer, run to 300 ns, windows of 10 ns): code 19 held at ff_hot reads 2.80, 2.81
    and 2.90 dB at 90, 190 and 290 ns against 3.91, 3.92 and 3.97 dB at the corner's own code 14
    (rx_gain 3 dB); code 8 held at ss_hot 4.05 to 4.08 dB against 4.76 to 4.78 dB at code 5. The
    own codes' 90 ns figures equal the CI run on 5896cb1's rx_gain (3.915 and 4.756 dB). Fix, in
    the documents: the README's filter section, its ports line and its table's introduction, the
    filter's cell header and the trim search's docstring say that a code holds only at the supply
    and temperature where it was found and that every row that reads the trimmed filter is taken
    with the code found at its corner (the CMFB margins are read at codes 0 and 31); the system
    must find the code again as they move. On-chip trim, a code found again at each wake, is the
    architecture's later step (Part 6); it is not built.

## CI time on the machine of 2026-12-26, later

51. **CI missed its time budget with no bench changed** (.ci/run on a clean clone of ea313e4, empty
    HOME, 2026-12-26, 8 cores, nothing else running: green, 32.2 minutes of wall (1935 s) and 229.4
    CPU-minutes (user 13687 s, system 74 s), against the plan's 30 minutes and 180 CPU-minutes
    (design review N6)). ea313e4 changes only text after b516479 (item 50), whose CI run the
    architecture gives as 24.6 minutes and 172.6 CPU-minutes (Part 2); the README's two results
    tables, written again by docs/results.py from this run's folders, read the same as from the CI
    run on 5896cb1 (24.9 minutes and 175.3 CPU-minutes), and the same four planted faults were
    caught. The runs' summed walls (docs/run_times.py on the run's folders) rose from 18178 to
    23112 s, 27%, over 5896cb1's; the eleven longest benches took 10 to 40% longer each (rx_wake
    4759 s against 3388, rx_twotone 3046 against 2422, the model bench 2642 against 2174). Cause:
    not in the project; the same work took longer on this machine this time, and the budget's 3% of
    CPU-minutes to spare lies inside that spread. Not yet cut: listed as ci_time. The cuts that
    would give margin are the chain's two 1.9 GHz benches, which take about a third of the summed
    walls.
