* hoplin_wake -- PD buffer and wake one-shot for the Hoplin mixer bias
*
* Ports (order fixed):
*   pd   in   PD pin, CMOS 0/VDD, high = sleep
*   pdi  out  buffered PD, in phase (high = sleep), drives ~60 fF
*   pdb  out  inverted PD (high = awake), drives ~60 fF
*   pre  out  precharge one-shot, high 30..100 ns after every PD fall, ~100 fF
*   preb out  complement of pre, ~100 fF
*   vdd, vss  supply
*
* Function:
*   pdi = PD, pdb = /PD.
*   n1 is charged from pdb through R1 onto C1 (tau = R1*C1 ~ 45 ns) and is
*   reset to 0 by MR (gate pdi) in about 1 ns whenever PD is high, so the
*   one-shot re-arms on every sleep, however short.
*   st = Schmitt(/n1) is high while n1 has not yet charged past VH.
*   pre = pdb AND st (NAND + inverter): PD high forces pre low at once, via
*   pdb, independent of the timing node.
*   preb = /pre.
*   Pulse width ~ R1*C1*ln(VDD/(VDD-VH)) plus a few gate delays.
*   All paths are CMOS or capacitive: no static current in either state
*   (awake: pdb = n1 = VDD; asleep: pdb = n1 = 0). Leakage only.
*
* Duty bench (signoff sim, bench duty, at tt, ss_cold, ss_hot and ff_hot; schematic, the whole
* mixer; PD through 100 ohm with 1 ns edges; pre's high time at VDD/2):
*   pulse 41.05 .. 41.08 ns (ff_hot), 53.06 .. 53.10 ns (tt), 68.25 .. 68.27 ns (ss_hot),
*   76.85 .. 76.96 ns (ss_cold), the same within 0.11 ns after sleeps of 20, 100, 300 ns and long
*   PD re-asserted 20 ns into the pulse: PD pin to pre low 0.40 (ff_hot) .. 0.57 (tt) ..
*   0.85 (ss_hot) .. 0.89 ns (ss_cold)
*   On the drawn mixer's extracted netlist (the same bench in the extracted sign-off run of
*   2026-12-25) the pulse reads 45.3 (ff_hot) to 86.4 ns (ss_cold), 4 to 10 ns longer.
*   No committed bench measures the pulse under mismatch or this block's own leakage.
* Power-on with PD low: n1 starts at 0, so pre pulses once while VDD ramps. On a slow ramp n1
*   follows VDD with a lag of only slope * tau (55 mV on a 1.2 V/us ramp, far below VH), so the
*   pulse can end before VDD is good: hold PD high until the supply is up to get a full
*   precharge. No committed bench times the power-on pulse (the startup bench judges the supply
*   current and IF common mode).
*
* Junction geometry on every MOS: one finger, 0.3 um diffusion length,
* as = ad = w*0.3u, ps = pd = 2*(w + 0.3u).
*
.subckt hoplin_wake pd pdi pdb pre preb vdd vss

* --- PD input buffer ---------------------------------------------------
* small first stage: keeps the pin load at ~1 fF
XMP1 a   pd  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMN1 a   pd  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* pdi driver: 60 fF external + MR gate + I3 input; edges 0.2..0.4 ns (10-90 %)
XMP2 pdi a   vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.6p  ad=0.6p  ps=4.6u pd=4.6u
XMN2 pdi a   vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
* pdb driver: 60 fF external + R1 (negligible) + NAND input
XMP3 pdb pdi vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.6p  ad=0.6p  ps=4.6u pd=4.6u
XMN3 pdb pdi vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u

* --- timing node -------------------------------------------------------
* R1: 0.5 um rppd, 295 um long straight (~150 kohm typ), written as the meander the layout
* draws: 23 stripes of 12.13 um (b = 22 bends); the kit's model counts each bend so that the
* two forms simulate alike (150 kohm at tt, .op), and LVS compares the drawn form; with
* C1 gives tau ~ 45 ns; VH ~ 0.68 VDD -> pulse ~1.1 tau, which puts the
* corner spread (x1.8) at the geometric centre of the 30..100 ns window
XR1 pdb n1 vss rppd w=0.5u l=12.13u b=22 ps=0.18u
* C1: 14 x 14 um MIM, ~296 fF; bottom plate (MINUS) on vss
XC1 n1 vss cap_cmim w=14u l=14u
* MR: resets C1 while PD is high; ~1.5 kohm at ss 1.08 V -> tau ~0.5 ns,
* C1 is empty within ~5 ns, so a 20 ns sleep fully re-arms the one-shot
XMR  n1  pdi vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u

* --- Schmitt trigger on n1 (st high while n1 below VH) --------------------
* VH = 0.65 .. 0.74 VDD over corners; hysteresis keeps one clean edge on the
* slow n1 ramp with 100 mV of supply ripple. Narrow devices: the crossbar
* current while n1 crosses is the only cost
XMS1 p1  n1  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMS2 st  n1  p1  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMS3 st  n1  q1  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMS4 q1  n1  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* feedback: MS5 lifts q1 while st is high -> raises VH; its width against
* MS4 sets VH (equal widths -> ~0.67 VDD at tt)
XMS5 vdd st  q1  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* feedback: MS6 pulls p1 down while st is low -> lowers VL
XMS6 vss st  p1  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* --- gating: x = NAND(pdb, st) = preb ---------------------------------------
XMG1 x   pdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMG2 x   st  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMG3 x   pdb g1  vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMG4 g1  st  vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u

* --- output drivers ------------------------------------------------------
* pre: 100 fF external + preb driver input; edges 0.2..0.4 ns (10-90 %)
XMP4 pre  x   vdd vdd sg13_lv_pmos w=3u   l=0.13u ng=1 as=0.9p  ad=0.9p  ps=6.6u pd=6.6u
XMN4 pre  x   vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
* preb: 100 fF external
XMP5 preb pre vdd vdd sg13_lv_pmos w=3u   l=0.13u ng=1 as=0.9p  ad=0.9p  ps=6.6u pd=6.6u
XMN5 preb pre vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u

.ends hoplin_wake
