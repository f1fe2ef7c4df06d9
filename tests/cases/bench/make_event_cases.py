"""Writes the start-up and supply-step cases in tests/cases/bench/startup
and tests/cases/bench/steps (run from the repository root:
build/venv/bin/python tests/cases/bench/make_event_cases.py). Self-written
inputs for ifnano.bench_startup.measure_run and
ifnano.bench_steps.measure_run, with short settings (the tests' CASE_S):
start-up 30 periods of 10 us, limit at period 20, final window 4 periods,
settling window 6 periods earlier; steps 3 levels of 20 periods.

Each waveform is constant inside each clock period (its planted period
average) with a jump 1e-6 of a period wide at each boundary, 12 samples
per period, so that every period average is the planted value to 1e-6 of
the jump. Columns as the benches' wrdata writes them.
"""
from pathlib import Path

HERE = Path(__file__).resolve().parent
PER = 10e-6


def stepwise(avgs, inner=12):
    t, y = [], []
    d = 1e-6 * PER
    for k, a in enumerate(avgs):
        prev = avgs[k - 1] if k else a
        t.append(k * PER)
        y.append(0.5 * (prev + a))
        for j in range(inner):
            t.append(k * PER + d + (PER - 2 * d) * j / (inner - 1))
            y.append(a)
    t.append(len(avgs) * PER)
    y.append(avgs[-1])
    return t, y


def write_wave(path, cols, names):
    t = cols[0]
    lines = [" time " + " ".join(names)]
    for k in range(len(t)):
        lines.append(" " + " ".join(f"{c[k]:.12e}" for c in cols))
    path.write_text("\n".join(lines) + "\n")


def startup():
    F = 5e-9
    good = [F * (0.2 + 0.15 * k) for k in range(5)] + [0.985 * F] + [F] * 24   # settles: 6 periods
    nostart = [1e-13] * 30
    moving = [F * (0.5 + 0.02 * k) for k in range(30)]
    for name, avgs in (("good", good), ("nostart", nostart), ("moving", moving)):
        t, y = stepwise(avgs)
        idd = [-3.4 * v for v in y]
        m10 = [5e-22] * len(t)
        m11 = [6.5e-14] * len(t)
        write_wave(HERE / "startup" / f"wave_{name}.txt", [t, y, idd, m10, m11],
                   ["i(viref)", "i(vdd)", "i_m10", "i_m11"])
    # ngspice's figures for the good case: final and earlier windows 5 nA,
    # the average after the limit 5 nA, IDD 17 nA, branch currents as
    # planted, and the last band crossing where linear interpolation puts
    # it: on the jump from 0.985 F to F at the end of period 5, whose
    # samples are 0.985 F at 6 periods - d and 0.9925 F at 6 periods, so
    # the band edge (deviation 0.01) is crossed at 6 periods - d/3 (M5's
    # crossing, reported). ngspice's own T/200 average of i(viref) leaves
    # the band for the last time where the Python one does: the average
    # rises linearly from 0.985 F to F in the 50 ns after 6 periods, through
    # 0.99 F a third of the way (p_tset_ma); it reads the average at two
    # window ends per time point, at least 2 x 30 x 200 at maxstep T/200
    # (p_ma_n).
    log = ("Note: a self-written log\n"
           "p_fin = 5.000000000000e-09\np_prev = 5.000000000000e-09\n"
           "p_late = 5.000000000000e-09\np_vdd = -1.700000000000e-08\n"
           "p_tend = 3.000000000000e-04\np_i_m10 = 5.000000000000e-22\n"
           f"p_i_m11 = 6.500000000000e-14\np_tset = {6 * PER - 1e-6 * PER / 3:.12e}\n"
           f"p_tset_ma = {6 * PER + PER / 200 / 3:.12e}\np_ma_n = 1.200200000000e+04\n")
    (HERE / "startup" / "log_good.txt").write_text(log)
    (HERE / "startup" / "log_nostart.txt").write_text(
        "p_fin = 1.000000000000e-13\np_prev = 1.000000000000e-13\n"
        "p_late = 1.000000000000e-13\np_vdd = 1.000000000000e-12\n"
        "p_tend = 3.000000000000e-04\n")


def steps():
    a, b, c = 5.0e-9, 4.95e-9, 5.1e-9
    # level 0 flat; after each step 3 periods away, then 0.985 x, then settled
    avgs = ([a] * 20 + [0.8 * b, 0.9 * b, 0.95 * b, 0.985 * b] + [b] * 16
            + [1.2 * c, 1.1 * c, 1.015 * c] + [c] * 17)
    t, y = stepwise(avgs)
    write_wave(HERE / "steps" / "wave_good.txt", [t, y, [-3.4 * v for v in y]], ["i(viref)", "i(vdd)"])
    # the last band crossings where linear interpolation puts them: on the
    # jump onto the settled value at 24 and 43 periods, d/3 before it (see
    # startup()).
    d3 = 1e-6 * PER / 3
    log = ("p_tend = 6.000000000000e-04\n"
           "p_fin0 = 5.000000000000e-09\np_prev0 = 5.000000000000e-09\n"
           "p_fin1 = 4.950000000000e-09\np_prev1 = 4.950000000000e-09\n"
           f"p_max1 = 2.000000000000e-01\np_rec1 = {24 * PER - d3:.12e}\n"
           "p_fin2 = 5.100000000000e-09\np_prev2 = 5.100000000000e-09\n"
           f"p_max2 = 2.000000000000e-01\np_rec2 = {43 * PER - d3:.12e}\n")
    (HERE / "steps" / "log_good.txt").write_text(log)


if __name__ == "__main__":
    startup()
    steps()
