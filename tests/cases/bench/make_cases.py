"""Writes the bench cases in this folder (run from the repository root:
build/venv/bin/python tests/cases/bench/make_cases.py). Self-written inputs
for ifnano.bench.measure_run and the stand-in ngspice of tests/test_bench.py.

The bench settings they fit: BenchSettings(n_periods=10, n_avg=2,
settle_gap=2), i.e. a 100 us run at 100 kHz, the last 2 periods averaged.

wave_ok.txt: wrdata output, 20 samples per period, in the columns the
steady-state bench writes for a view whose supply paths are M5 and MK3P
(tests/test_bench.py STANDIN): i(viref) is a triangle of 1 % peak-to-peak
around 5 nA, its corners on the samples, so that the trapezoid rule gives
exactly 5 nA over whole periods; i(vdd) is -15 nA; the phases are square
waves (phi1 = phi2b high in the first half of each period, phi1b = phi2 in
the second); is_m5 is the output current, is_mk3p 10 nA. The logs print
what ngspice's .meas would give over the last 2 periods (20 us): q_iref =
5 nA * 20 us = 1e-13 C, q_vdd = -15 nA * 20 us = -3e-13 C times a factor,
p_sense_pp = 0.05 nA (M5's p-p: 1 %), p_tend = 1e-4 s (the stop time),
p_ma_pp = 0.04975 nA (ngspice's own T/200 average of i(viref): the
triangle's corners shaved by 0.5 % each, a 0.995 % ripple) and p_ma_n =
2002, the window ends ngspice reads in the last period of a run at maxstep
T/1000 (two per time point; these synthetic files hold fewer samples).
"""
from pathlib import Path

HERE = Path(__file__).resolve().parent
PER, N, SPP = 10e-6, 10, 20


def tri(k):                      # 0 at k = 0, +1 at 5, 0 at 10, -1 at 15
    k %= SPP
    return k / 5 if k <= 5 else (10 - k) / 5 if k <= 15 else (k - 20) / 5


def main():
    lines = [" time i(viref) i(vdd) v_phi1 v_phi1b v_phi2 v_phi2b is_m5 is_mk3p"]
    for k in range(N * SPP + 1):
        t = k * PER / SPP
        i = 5e-9 + 2.5e-11 * tri(k)
        hi = 3.3 if (k % SPP) < SPP // 2 else 0.0
        lines.append(f" {t:.12e} {i:.12e} {-15e-9:.12e} {hi:.12e} {3.3 - hi:.12e} "
                     f"{3.3 - hi:.12e} {hi:.12e} {i:.12e} {10e-9:.12e}")
    (HERE / "wave_ok.txt").write_text("\n".join(lines) + "\n")

    def log(q_vdd_factor=1.0, extra="", q_iref="1.000000000000e-13"):
        return (f"Circuit: * stand-in\n{extra}"
                f"q_iref = {q_iref}\n"
                f"q_vdd = {-3e-13 * q_vdd_factor:.12e}\n"
                f"p_sense_pp = 5.000000000000e-11\n"
                f"p_ma_pp = 4.975000000000e-11\n"
                f"p_ma_n = 2.002000000000e+03\n"
                f"p_tend = 1.000000000000e-04\n")

    # IDD: the two integrals agree within 1 % of the larger one.
    cases = {
        "log_ok.txt": log(),
        "log_idd_hi_inside.txt": log(1.0100),   # 0.990 % apart
        "log_idd_hi_past.txt": log(1.0102),     # 1.0097 % apart
        "log_idd_lo_inside.txt": log(0.9901),   # 0.990 % apart
        "log_idd_lo_past.txt": log(0.9899),     # 1.010 % apart
        # What ngspice 45 printed for runs that gave no usable result
        # (seen on this machine); the figures below them are good ones.
        "log_timestep.txt": log(extra="doAnalyses: TRAN:  Timestep too small; time = 1e-09, "
                                      "timestep = 1.25e-24: trouble with node \"x\"\n"
                                      "tran simulation(s) aborted\n"),
        "log_aborted.txt": log(extra="run simulation(s) aborted\n"),
        "log_singular.txt": log(extra="Warning: singular matrix:  check node d\n"),
        "log_stepping.txt": log(extra="Warning: source stepping failed\n"),
        "log_error.txt": log(extra="Error: unknown subckt: xq a b nosuch\n"),
        "log_interrupted.txt": log(extra="    Simulation interrupted due to error!\n"),
        "log_nosim.txt": log(extra="no simulations run!\n"),
        # A garbled number on a .meas print line (two decimal points): the
        # line matches the reader's pattern but is not a number.
        "log_garbled_meas.txt": log(q_iref="1.000.000000000e-13"),
    }
    for name, text in cases.items():
        (HERE / name).write_text(text)


if __name__ == "__main__":
    main()
