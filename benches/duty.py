"""Post script of the duty bench: wake settling after every sleep, sleep current, precharge pulse.

Reads duty.dat from $SIGNOFF_DIR (benches/duty.sp, whose header defines every figure) and prints:
settle_us (worst wake) and settle_CASE_us; sleep_idd_ua (worst sleep) and sleep_CASE_ua;
pulse_min_ns, pulse_max_ns and pulse_CASE_ns (full wakes); cut_pre_fall_ns (PD re-asserted in
the pulse: PD rise to pre fall); final_idd_ma and final_cm_v; t90_vbn_CASE_ns and t90_ga_CASE_ns.
A failed operating point, a missing or extra PD edge or pre pulse, an unsettled final or a wake
still out of band at its end fails the bench (MeasureError, non-zero exit).
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hoplin import measure  # noqa: E402

NS = 1e-9
EDGE = 1 * NS  # PD's edge time; windows stop one edge before PD's next crossing
BAND = 0.02  # settle band, of the final value
FINAL_WINDOW = 500 * NS  # end of the first wake that sets the final values
SLEEP_AFTER = 500 * NS  # sleep current from min(this, half the sleep) after PD's rise
PULSE_WITHIN = 5 * NS  # pre must rise within this of PD's fall

# The deck's PD schedule: (case, sleep before it, PD fall, PD rise), edge starts in s. The
# crossings of VDD/2 come half an edge later. "cut" is the wake cut 20 ns into its pulse.
SCHEDULE = [
    ("long", "long", 1000 * NS, 2500 * NS),
    ("s20", "s20", 2520 * NS, 4020 * NS),
    ("s100", "s100", 4120 * NS, 5620 * NS),
    ("s300", "s300", 5920 * NS, 7420 * NS),
    ("cut", "precut", 7520 * NS, 7540 * NS),
    ("rearm", "rearm", 8540 * NS, None),
]
T_END = 10040 * NS


def column(d, dotted):
    """A column under its schematic name (v(xdut.xgm.ga)) or its flattened one (v(xdut.xgm_ga))."""
    inner = dotted[2:-1]
    head, _, tail = inner.partition(".")
    flat = f"v({head}.{tail.replace('.', '_')})" if tail else dotted
    for name in (dotted, flat):
        if name in d:
            return d[name]
    raise measure.MeasureError(f"duty.dat: no column {dotted} (nor {flat})")


def main(folder, vdd):
    folder = Path(folder)
    if not vdd > 0:
        raise measure.MeasureError(f"duty: SIGNOFF_VDD {vdd!r} is not a supply voltage")
    log = folder / "run.log"
    if not log.exists():
        raise measure.MeasureError(f"duty: {log} is missing, the operating point can't be checked")
    if "Transient op" in log.read_text(errors="replace"):
        raise measure.MeasureError("duty: the operating point failed (ngspice fell back to a transient op)")
    d = measure.read_table(folder / "duty.dat", need=["time", "i(vdd)", "v(pd)", "v(ifp)", "v(ifn)"])
    t = d["time"]
    if t[-1] < T_END * (1 - 1e-9):
        raise measure.MeasureError(f"duty: record ends at {t[-1]:.6g} s, before {T_END:.6g} s")
    idd, vcm = -d["i(vdd)"], (d["v(ifp)"] + d["v(ifn)"]) / 2
    pre, vbn, ga = column(d, "v(xdut.pre)"), column(d, "v(xdut.vbn)"), column(d, "v(xdut.xgm.ga)")

    # PD's edges, as planned
    rise, fall = measure.level_crossings(t, d["v(pd)"], vdd / 2)
    falls = measure.match_edges(fall, [s[2] + EDGE / 2 for s in SCHEDULE], EDGE, "PD falls")
    rises = measure.match_edges(rise, [s[3] + EDGE / 2 for s in SCHEDULE if s[3]], EDGE, "PD rises")
    wake_end = list(rises) + [t[-1] + EDGE]  # the last wake runs to the end of the record
    sleep_start = [0.0] + list(rises)  # the long sleep is the operating point's, from t = 0

    # final values: the end of the first wake, from the long sleep
    t1 = rises[0] - EDGE
    f_idd = measure.settled_final(t, idd, t1 - FINAL_WINDOW, t1, BAND, "final supply current")
    f_cm = measure.settled_final(t, vcm, t1 - FINAL_WINDOW, t1, BAND, "final IF common mode")
    f_vbn = measure.settled_final(t, vbn, t1 - FINAL_WINDOW, t1, BAND, "final vbn")
    f_ga = measure.settled_final(t, ga, t1 - FINAL_WINDOW, t1, BAND, "final RF gate ga")

    # pre: one pulse after every PD fall
    p_start, p_end = measure.pulses(t, pre, vdd / 2)
    p_start, p_end = measure.pulses_after(p_start, p_end, falls, PULSE_WITHIN, "pre pulses")

    settle, sleep, pulse, t90 = {}, {}, {}, {}
    for k, (case, sleep_case, _, _) in enumerate(SCHEDULE):
        sleep[sleep_case] = measure.sleep_mean(t, idd, sleep_start[k], falls[k], SLEEP_AFTER, EDGE)
        if case == "cut":
            if not p_start[k] < rises[k] < p_end[k]:
                raise measure.MeasureError(f"duty: pre is not high when PD rises at {rises[k]:.6g} s "
                                           "in the cut wake: the re-assertion case is not made")
            cut_fall = p_end[k] - rises[k]
            continue
        t_end = wake_end[k] - EDGE
        settle[case] = max(
            measure.settle_after(t, idd, f_idd, BAND, falls[k], t_end, f"supply current, {case} wake"),
            measure.settle_after(t, vcm, f_cm, BAND, falls[k], t_end, f"IF common mode, {case} wake"))
        pulse[case] = p_end[k] - p_start[k]
        t90[f"vbn_{case}"] = measure.time_to_reach(t, vbn, falls[k], 0.9 * f_vbn)
        t90[f"ga_{case}"] = measure.time_to_reach(t, ga, falls[k], 0.9 * f_ga)

    print(f"settle_us = {measure.pick_worst(settle, 'max')[1] / 1e-6:.4f}")
    print(f"sleep_idd_ua = {measure.pick_worst(sleep, 'max')[1] / 1e-6:.4f}")
    print(f"pulse_min_ns = {measure.pick_worst(pulse, 'min')[1] / NS:.4f}")
    print(f"pulse_max_ns = {measure.pick_worst(pulse, 'max')[1] / NS:.4f}")
    for case, v in settle.items():
        print(f"settle_{case}_us = {v / 1e-6:.4f}")
    for case, v in sleep.items():
        print(f"sleep_{case}_ua = {v / 1e-6:.4f}")
    for case, v in pulse.items():
        print(f"pulse_{case}_ns = {v / NS:.4f}")
    print(f"final_idd_ma = {f_idd * 1e3:.4f}")
    print(f"final_cm_v = {f_cm:.4f}")
    print(f"final_vbn_v = {f_vbn:.4f}")
    print(f"cut_pre_fall_ns = {cut_fall / NS:.4f}")
    for name, v in t90.items():
        print(f"t90_{name}_ns = {v / NS:.4f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"],
         float(os.environ.get("SIGNOFF_VDD", "nan")))
