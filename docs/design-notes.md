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
   Result: 5.90 dB at tt (conv).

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
