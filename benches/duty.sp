* Hoplin duty: duty-cycled power-down, wake after sleeps of every length, PD re-asserted in the pulse
*
* The whole mixer with LO and RF off (their ports on 50 ohm to ground), so that the supply current
* and the IF common mode are the bias network's alone; the bench reference (fixture.spice), IF load
* 1 pF per side and 10 kohm across. PD is driven through 100 ohm with 1 ns edges. One transient,
* PD high from the start (the operating point is the sleeping mixer: a long sleep); times of the
* edges' starts, ns:
*
*   case    sleep before           PD falls   PD rises   wake
*   long    from t = 0 (op)          1000       2500     1.5 us
*   s20     20 ns                    2520       4020     1.5 us
*   s100    100 ns                   4120       5620     1.5 us
*   s300    300 ns                   5920       7420     1.5 us
*   cut     100 ns (precut)          7520       7540     20 ns: PD re-asserted while pre is high
*   rearm   1000 ns, after the cut   8540      10040     1.5 us (end of the run)
*
* benches/duty.py reads duty.dat and applies hoplin.measure (section "duty cycling"):
* - Edges: PD's and pre's (top-level net xdut.pre) crossings of VDD/2. PD must cross at exactly
*   the times above (+0.5 ns, within 1 ns), and pre must pulse once after every PD fall, else the
*   bench fails.
* - Final values: the mean supply current and IF common mode over the last 0.5 us of the first
*   wake, the one from the long sleep, which must stay within 2% of that mean throughout (else
*   the bench fails). That wake is the wake row's own case (a long sleep, the mixer from its
*   sleeping operating point), so the settled state it reaches is the mixer's active state; every
*   later wake is held to it, so a wake that settles somewhere else after a short sleep (a charge
*   left on the RF coupling capacitors or the one-shot not re-armed) is out of band and reads long.
* - Settle time of each full wake: from PD's falling crossing until the supply current and the IF
*   common mode both stay within 2% of the final values, up to 1 ns (one edge) before the next PD
*   rise or the end of the run; a wake still out of band there fails the bench. settle_us is the
*   worst wake.
* - Sleep current of each sleep, one rule for all: the mean VDD current (the reference mirror's
*   output included) from min(500 ns, half the sleep) after PD's rising crossing (t = 0 for the
*   first sleep) until 1 ns before its next falling crossing. For the long and rearm sleeps that
*   is the pd bench's "from 500 ns after the edge" (500 to 999 ns after it); for the 20, 100 and
*   300 ns sleeps and the 100 ns one before the cut wake, the second half. LO is off, so no
*   whole-period window is needed. sleep_idd_ua is the worst sleep.
* - Pulse width of each full wake: pre's high time at VDD/2 (pulse_min_ns, pulse_max_ns). The cut
*   wake's pulse is ended by PD, not by the one-shot: it prints cut_pre_fall_ns, the time from
*   PD's rise to pre's fall, and pre must be high when PD rises (else the case is not made).
* - The RF gate nets and vbn: time from PD's fall until v(xdut.vbn) and v(xdut.xgm.ga) first
*   reach 90% of their final values (t90_vbn_CASE_ns, t90_ga_CASE_ns): the reference charging
*   the RF coupling capacitors through the precharge path.
* A failed operating point (ngspice's transient fallback) fails the bench.
*
* Steps: nothing runs at RF, so the step is left to the error control under a 0.25 ns ceiling, at
* which the pulse widths and the 20 ns sleep's current had converged at tt (ceilings of 2, 0.5,
* 0.3 and 0.25 ns: pulse 50.2 to 53.0, 53.0, 53.05, 53.06 ns; 20 ns sleep 2.02, 2.44, 2.50,
* 2.51 uA); the PWL's corners are breakpoints. About 20 s a corner.

.include ../cells/hoplin.spice
.include fixture.spice

VDD vdd 0 {vdd}
VAUX aux 0 {vdd}
XREF ibias vdd aux hoplin_bench_ref
RRFP rfp 0 50
RRFN rfn 0 50
RLOP lop 0 50
RLON lon 0 50
VPD epd 0 PWL(0 {vdd} 1000n {vdd} 1001n 0 2500n 0 2501n {vdd}
+ 2520n {vdd} 2521n 0 4020n 0 4021n {vdd}
+ 4120n {vdd} 4121n 0 5620n 0 5621n {vdd}
+ 5920n {vdd} 5921n 0 7420n 0 7421n {vdd}
+ 7520n {vdd} 7521n 0 7540n 0 7541n {vdd}
+ 8540n {vdd} 8541n 0)
RPD epd pd 100
XDUT rfp rfn lop lon ifp ifn pd ibias vdd 0 hoplin
CIFP ifp 0 1p
CIFN ifn 0 1p
RIF ifp ifn 10k

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) v(pd) v(ifp) v(ifn) v(xdut.pre) v(xdut.vbn) v(xdut.xgm.ga)
tran 0.1n 10040n 0 0.25n
wrdata duty.dat i(vdd) v(pd) v(ifp) v(ifn) v(xdut.pre) v(xdut.vbn) v(xdut.xgm.ga)
.endc
.end
