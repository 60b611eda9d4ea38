* hoplin_gmc_trim: the 5-bit trim bank of one node pair of the IF gm-C filter (hoplin_gmc).
*
* Segment k (t0..t4, t4 the MSB; tk = VDD adds it) is 2^k unit MIM cells a side, each from the
* node (ap or an) to the segment's inner node (xka, xkb), and a differential series NMOS switch
* from xka to xkb. A series switch between the two sides, not two switches to vss: for a
* differential signal its middle is a virtual ground, so each side sees half its on-resistance,
* and the same loss takes half the width (half the junction capacitance that the off state leaves
* behind). No device touches ap or an: the bank passes no DC current, whatever the nodes' common
* mode, and its capacitance does not depend on that common mode.
*
* Inner-node levels, set by two minimal NMOS a side between xk and tbk (tbk = NOT tk, from a
* minimal inverter a bit):
*  on  (tk = VDD, tbk = 0): MDk pulls xk to 0 V, so the switch has the whole VDD of overdrive
*      (1.08 V at the slow corners) and xk swings only by the switch's small drop;
*  off (tk = 0, tbk = VDD): MUk, a diode from tbk, lifts xk to about VDD - Vt (0.75 to 1.2 V
*      over the corners at rest). The node swing rides on xk almost whole (Cmim >> the junctions),
*      so xk stays above about 0.45 V: the switch keeps Vgs <= -0.45 V and every junction on xk
*      (n+ to the substrate only; no PMOS drain there) stays reverse-biased. The diode only
*      conducts when the swing dips xk below its rest level: it tops xk up (a peak detector on
*      the negative peaks) and then stops, so the off state has no steady loss. A resistive
*      pull-up would cost 1/R a node; a long-channel PMOS pull-up also hung its channel
*      capacitance on xk (170 fF of residual at code 0 in a first try).
*  MDk stays off in the off state (its terminals at xk and VDD, gate 0): no leakage path to vss.
*
* Figures (development runs at the four corners, outside the project and not kept; 100 MHz, a
* side, ap/an driven antiphase):
*                          tt      ss_cold  ss_hot   ff_hot
*  step (code 31-0)/31     72.0    79.1     79.2     64.8   fF (cap_typ, wcs, wcs, bcs)
*  code 0 residual         69.4    73.0     71.8     66.4   fF
*  code 31                 2300    2526     2527     2074   fF
*  G at code 0             0.002   0.000    0.001    0.023  uS
*  G at code 31            5.5     7.9      9.4      4.5    uS (budget 15)
*  Monotonic over all 32 codes at each corner: DNL -0.02 to +0.07 LSB, INL within 0.04 LSB.
*  Transient, 0.3 V a side at 100 MHz, codes 0, 15, 16, 31, ss_hot and ff_hot: on segments match
*  the .ac figures, differential H3 of the bank's current below -73 dB of a 4.1 pF node's current
*  (its H2 is common-mode). Off segments: xk stays within 0.58 to 1.59 V, the switch off and
*  its junctions reverse-biased; while MUk tops xk up, code 0 shows 0.3 to 1.0 uS of extra loss at
*  ff_hot (0.1 to 0.15 uS at ss_hot) between 0.2 and 1.4 us, falling as the charge settles.
*  The peak of 1.59 V on xk (ff_hot) stands across the off switch's gate oxide (gate at 0).
*  vdd: leakage only, 0.2 nA at tt, up to 14 nA at ff_hot (0.3 uA while the top-ups settle).
*  Common mode (ap, an in phase): the on segments' xk then hang on MDk only, so the bank's CM
*  admittance a side at tt is lossy: at code 31, 1.94 pF at 10 MHz, 0.45 pF + 0.35 mS at
*  100 MHz, 0.14 pF + 0.56 mS at 1 GHz (code 0: the 69 fF residual alone).
*  Gate load at tt: t4 53 fF off, 106 fF on; t0 6 fF off, 10 fF on.
*
* Unit MIM cell: 6.98 um x 6.98 um (73.1 fF area + 1.1 fF edge at cap_typ); segment k is 2^k
* identical cells, so the binary weights hold in layout. Top plate (PLUS) on the node, bottom
* plate on xk: the bottom plate's own parasitic (extraction) then adds to the off residual only.
* Switch: 2 um fingers, 2^k of them in each of two instances drawn with drain and source swapped
* (MSkA, MSkB), so xka and xkb carry the same junction area (the pair's balance). Width 4 um
* x 2^k in all (64 um for the MSB): its drop costs G = omega^2 C_tot (R C)/2 a side at code 31,
* 9.4 uS at ss_hot against the 15 uS budget, leaving room for wiring resistance; narrower
* switches lower the residual but raise that loss.
* Junctions by the kit's finger rule (odd ng: as = ad = wf*(0.34u + (ng-1)/2*0.38u); even ng:
* as = wf*(2*0.34u + (ng-2)/2*0.38u), ad = wf*0.38u*ng/2).

.subckt hoplin_gmc_trim ap an t0 t1 t2 t3 t4 vdd vss

* ---- bit 0 (LSB): 1 cell a side, about 72 fF of step at cap_typ ----
XC0A0 ap x0a cap_cmim w=6.98u l=6.98u
XC0B0 an x0b cap_cmim w=6.98u l=6.98u
* Series switch: 2 x 2 um (about 230 ohm at ss_hot, 115 ohm a side).
XMS0A x0a t0 x0b vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS0B x0b t0 x0a vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Level devices, minimal: MD pulls x to tb (0 when on; about 5 ns into the MSB's 1.2 pF at
* 4 kohm), MU the diode from tb (VDD when off). Minimal so that they add about 0.3 fF to x.
XMD0A x0a t0 tb0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD0B x0b t0 tb0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMU0A tb0 tb0 x0a vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMU0B tb0 tb0 x0b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* tb0 = NOT t0: a minimal inverter (it drives only the four level devices; leakage only).
XMI0N tb0 t0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI0P tb0 t0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ---- bit 1: 2 cells a side ----
XC1A0 ap x1a cap_cmim w=6.98u l=6.98u
XC1A1 ap x1a cap_cmim w=6.98u l=6.98u
XC1B0 an x1b cap_cmim w=6.98u l=6.98u
XC1B1 an x1b cap_cmim w=6.98u l=6.98u
* Series switch: 2 x (2 fingers of 2 um), twice bit 0.
XMS1A x1a t1 x1b vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMS1B x1b t1 x1a vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* Level devices and inverter as bit 0.
XMD1A x1a t1 tb1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD1B x1b t1 tb1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMU1A tb1 tb1 x1a vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMU1B tb1 tb1 x1b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMI1N tb1 t1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI1P tb1 t1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ---- bit 2: 4 cells a side ----
XC2A0 ap x2a cap_cmim w=6.98u l=6.98u
XC2A1 ap x2a cap_cmim w=6.98u l=6.98u
XC2A2 ap x2a cap_cmim w=6.98u l=6.98u
XC2A3 ap x2a cap_cmim w=6.98u l=6.98u
XC2B0 an x2b cap_cmim w=6.98u l=6.98u
XC2B1 an x2b cap_cmim w=6.98u l=6.98u
XC2B2 an x2b cap_cmim w=6.98u l=6.98u
XC2B3 an x2b cap_cmim w=6.98u l=6.98u
* Series switch: 2 x (4 fingers of 2 um).
XMS2A x2a t2 x2b vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMS2B x2b t2 x2a vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* Level devices and inverter as bit 0.
XMD2A x2a t2 tb2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD2B x2b t2 tb2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMU2A tb2 tb2 x2a vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMU2B tb2 tb2 x2b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMI2N tb2 t2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI2P tb2 t2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ---- bit 3: 8 cells a side ----
XC3A0 ap x3a cap_cmim w=6.98u l=6.98u
XC3A1 ap x3a cap_cmim w=6.98u l=6.98u
XC3A2 ap x3a cap_cmim w=6.98u l=6.98u
XC3A3 ap x3a cap_cmim w=6.98u l=6.98u
XC3A4 ap x3a cap_cmim w=6.98u l=6.98u
XC3A5 ap x3a cap_cmim w=6.98u l=6.98u
XC3A6 ap x3a cap_cmim w=6.98u l=6.98u
XC3A7 ap x3a cap_cmim w=6.98u l=6.98u
XC3B0 an x3b cap_cmim w=6.98u l=6.98u
XC3B1 an x3b cap_cmim w=6.98u l=6.98u
XC3B2 an x3b cap_cmim w=6.98u l=6.98u
XC3B3 an x3b cap_cmim w=6.98u l=6.98u
XC3B4 an x3b cap_cmim w=6.98u l=6.98u
XC3B5 an x3b cap_cmim w=6.98u l=6.98u
XC3B6 an x3b cap_cmim w=6.98u l=6.98u
XC3B7 an x3b cap_cmim w=6.98u l=6.98u
* Series switch: 2 x (8 fingers of 2 um).
XMS3A x3a t3 x3b vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XMS3B x3b t3 x3a vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
* Level devices and inverter as bit 0.
XMD3A x3a t3 tb3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD3B x3b t3 tb3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMU3A tb3 tb3 x3a vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMU3B tb3 tb3 x3b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMI3N tb3 t3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI3P tb3 t3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ---- bit 4 (MSB): 16 cells a side ----
XC4A0 ap x4a cap_cmim w=6.98u l=6.98u
XC4A1 ap x4a cap_cmim w=6.98u l=6.98u
XC4A2 ap x4a cap_cmim w=6.98u l=6.98u
XC4A3 ap x4a cap_cmim w=6.98u l=6.98u
XC4A4 ap x4a cap_cmim w=6.98u l=6.98u
XC4A5 ap x4a cap_cmim w=6.98u l=6.98u
XC4A6 ap x4a cap_cmim w=6.98u l=6.98u
XC4A7 ap x4a cap_cmim w=6.98u l=6.98u
XC4A8 ap x4a cap_cmim w=6.98u l=6.98u
XC4A9 ap x4a cap_cmim w=6.98u l=6.98u
XC4A10 ap x4a cap_cmim w=6.98u l=6.98u
XC4A11 ap x4a cap_cmim w=6.98u l=6.98u
XC4A12 ap x4a cap_cmim w=6.98u l=6.98u
XC4A13 ap x4a cap_cmim w=6.98u l=6.98u
XC4A14 ap x4a cap_cmim w=6.98u l=6.98u
XC4A15 ap x4a cap_cmim w=6.98u l=6.98u
XC4B0 an x4b cap_cmim w=6.98u l=6.98u
XC4B1 an x4b cap_cmim w=6.98u l=6.98u
XC4B2 an x4b cap_cmim w=6.98u l=6.98u
XC4B3 an x4b cap_cmim w=6.98u l=6.98u
XC4B4 an x4b cap_cmim w=6.98u l=6.98u
XC4B5 an x4b cap_cmim w=6.98u l=6.98u
XC4B6 an x4b cap_cmim w=6.98u l=6.98u
XC4B7 an x4b cap_cmim w=6.98u l=6.98u
XC4B8 an x4b cap_cmim w=6.98u l=6.98u
XC4B9 an x4b cap_cmim w=6.98u l=6.98u
XC4B10 an x4b cap_cmim w=6.98u l=6.98u
XC4B11 an x4b cap_cmim w=6.98u l=6.98u
XC4B12 an x4b cap_cmim w=6.98u l=6.98u
XC4B13 an x4b cap_cmim w=6.98u l=6.98u
XC4B14 an x4b cap_cmim w=6.98u l=6.98u
XC4B15 an x4b cap_cmim w=6.98u l=6.98u
* Series switch: 2 x (16 fingers of 2 um), 64 um in all: about 14 ohm at ss_hot, 7 ohm a side.
XMS4A x4a t4 x4b vss sg13_lv_nmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
XMS4B x4b t4 x4a vss sg13_lv_nmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
* Level devices and inverter as bit 0 (MD discharges the MSB's 1.2 pF in about 5 ns).
XMD4A x4a t4 tb4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD4B x4b t4 tb4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMU4A tb4 tb4 x4a vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMU4B tb4 tb4 x4b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMI4N tb4 t4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI4P tb4 t4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends hoplin_gmc_trim
