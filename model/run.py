"""livq model figures"""

import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np

from model import measure
from model.sim import DT, SIMULATORS, ModelError, Simulator

TARGET_HZ = 100e3
TUNE_TOL_HZ = 100.0
TUNE_RUNS = 12
IMPULSE_AMP = 1e-3
IMPULSE_STOPS = (2e-3, 4e-3, 8e-3, 16e-3)
IMPULSE_STEP = 0.5e-6
THD_TARGET = 0.01
THD_TOL = 0.01                  # relative, on the THD
THD_RUNS = 10
THD_START_AMP = 0.4
THD_MAX_AMP = 4.0
SINE_START, SINE_STOP, SINE_STEP = 0.8e-3, 1.0e-3, 0.2e-6
IM3_F1, IM3_F2, IM3_RMS = 98.5e3, 101.5e3, 0.150
IM3_START, IM3_STOP, IM3_STEP = 1e-3, 3e-3, 0.5e-6
NOISE_START, NOISE_STOP = 0.5e-3, 80.5e-3   # one record's rms spreads about 2% (1 sigma)
NOISE_CHECK_STOP = 10.5e-3      # Icarus's noise record, against the same span of Verilator's
NOISE_LO, NOISE_HI = 1e3, 1e6
NOISE_SEED = 1
AGREE_DB = 0.1
DB_FIGURES = ("peak_db", "dr_db", "im3_dbc")
FIGURES = ("f0_khz", "bw_khz", "peak_db", "vtune_v", "out_mv", "vn_uv", "dr_db", "im3_dbc")


def log(message):
    print(message, flush=True)


def vtune_grid(params):
    """The vt grid of a parameter file."""
    vt = {}
    for line in Path(params).read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "vt":
            vt[int(fields[1])] = float(fields[2])
    if not vt or sorted(vt) != list(range(len(vt))):
        raise ModelError(f"{params} has no complete vt grid")
    return [vt[k] for k in range(len(vt))]


def _decim(step, dt):
    decim = int(round(step / dt))
    if decim < 1 or abs(decim * dt - step) > 1e-9 * step:
        raise ModelError(f"a record step of {step} s is not a whole number of model steps of {dt} s")
    return decim


def impulse(sim, params, vtune, dt=DT, probe="out", max_runs=len(IMPULSE_STOPS)):
    """Tuned figures at vtune (f0_hz, bw_hz, peak_db, ...) and the number of impulse runs they took.

    A record that has not decayed is run again twice as long, up to the last of IMPULSE_STOPS or max_runs
    runs: a low centre (the bottom of the vtune range) rings for several milliseconds.
    """
    stops = IMPULSE_STOPS[:max(1, max_runs)]
    for runs, tstop in enumerate(stops, start=1):
        record = sim.run(params, vtune, "impulse", tstop, amp=IMPULSE_AMP, decim=_decim(IMPULSE_STEP, dt),
                         probe=probe, dt=dt)
        try:
            return measure.tuned(record.samples, record.step, IMPULSE_AMP * dt), runs
        except ModelError as exc:
            if "not decayed" not in str(exc) or runs == len(stops):
                raise
            log(f"  tune: vtune {vtune:.5f} V rings past {tstop * 1e3:g} ms, run again longer")


def tune(sim, params, dt=DT):
    """Regula falsi (Illinois) on vtune over the grid's range until f0 is within 0.1 kHz of 100 kHz."""
    grid = vtune_grid(params)
    lo, hi = grid[0], grid[-1]
    history = []
    runs = 0

    def f0_at(v):
        nonlocal runs
        if runs >= TUNE_RUNS:
            raise ModelError(f"tuning used its {TUNE_RUNS} impulse runs without reaching 100 kHz: {history}")
        figures, used = impulse(sim, params, v, dt, max_runs=TUNE_RUNS - runs)
        runs += used
        history.append((v, figures["f0_hz"]))
        log(f"  tune: vtune {v:.5f} V, f0 {figures['f0_hz'] / 1e3:.3f} kHz")
        return figures

    fig_lo, fig_hi = f0_at(lo), f0_at(hi)
    e_lo, e_hi = fig_lo["f0_hz"] - TARGET_HZ, fig_hi["f0_hz"] - TARGET_HZ
    for v, fig, e in ((lo, fig_lo, e_lo), (hi, fig_hi, e_hi)):
        if abs(e) <= TUNE_TOL_HZ:
            return v, fig, history
    if e_lo * e_hi > 0:
        raise ModelError(f"100 kHz is not bracketed by vtune {lo} to {hi} V: {history}")
    side = 0
    while runs < TUNE_RUNS:
        v = hi - e_hi * (hi - lo) / (e_hi - e_lo)
        fig = f0_at(v)
        e = fig["f0_hz"] - TARGET_HZ
        if abs(e) <= TUNE_TOL_HZ:
            return v, fig, history
        if e * e_hi > 0:
            hi, e_hi = v, e
            if side == 1:
                e_lo /= 2
            side = 1
        else:
            lo, e_lo = v, e
            if side == -1:
                e_hi /= 2
            side = -1
    raise ModelError(f"tuning did not reach 100 kHz within {TUNE_TOL_HZ:g} Hz in {TUNE_RUNS} runs: {history}")


def sine_thd(sim, params, vtune, amp, dt=DT):
    record = sim.run(params, vtune, "sine", SINE_STOP, amp=amp, f1=TARGET_HZ, tstart=SINE_START,
                     decim=_decim(SINE_STEP, dt), dt=dt)
    return measure.thd(record.samples, record.step, TARGET_HZ)


def out_at_thd(sim, params, vtune, dt=DT):
    """Rms output at 1% THD at 100 kHz: input level bracketed by doubling, then regula falsi in log-log.

    A level whose run fails is recorded in the failures and taken as beyond 1% THD, unless no level below it
    has run, when the search stops.
    """
    trials, failures = [], []
    _decim(SINE_STEP, dt)

    def trial(amp):
        try:
            ratio, rms = sine_thd(sim, params, vtune, amp, dt)
        except ModelError as exc:
            failures.append({"amp_v": amp, "error": str(exc).splitlines()[0]})
            log(f"  thd: input {amp:.4f} V peak failed: {failures[-1]['error']}")
            if not any(t["amp_v"] < amp for t in trials):
                raise ModelError(f"the sine run at {amp:.4g} V peak failed with no lower level to fall back "
                                 f"on: {exc}") from exc
            return math.inf, math.nan
        trials.append({"amp_v": amp, "thd": ratio, "out_rms_v": rms})
        log(f"  thd: input {amp:.4f} V peak, THD {100 * ratio:.4f} %, output {1e3 * rms:.2f} mV rms")
        return ratio, rms

    def error(ratio):
        return math.log(ratio / THD_TARGET) if ratio > 0 else -math.inf

    def runs():
        return len(trials) + len(failures)

    amp = THD_START_AMP
    ratio, rms = trial(amp)
    if abs(error(ratio)) <= math.log1p(THD_TOL):
        return rms, trials, failures
    lo = hi = None
    if ratio < THD_TARGET:
        lo = (amp, ratio)
    else:
        hi = (amp, ratio)
    while (lo is None or hi is None) and runs() < THD_RUNS:
        amp = 2 * lo[0] if hi is None else hi[0] / 2
        if amp > THD_MAX_AMP:
            raise ModelError(f"no 1% THD below {THD_MAX_AMP} V peak at the input: {trials} {failures}")
        ratio, rms = trial(amp)
        if abs(error(ratio)) <= math.log1p(THD_TOL):
            return rms, trials, failures
        if ratio < THD_TARGET:
            lo = (amp, ratio)
        else:
            hi = (amp, ratio)
    while runs() < THD_RUNS and lo is not None and hi is not None:
        e_lo, e_hi = error(lo[1]), error(hi[1])
        if math.isfinite(e_hi) and math.isfinite(e_lo):
            x = math.log(lo[0]) - e_lo * (math.log(hi[0]) - math.log(lo[0])) / (e_hi - e_lo)
            amp = math.exp(x)
        else:
            amp = math.sqrt(lo[0] * hi[0])
        ratio, rms = trial(amp)
        if abs(error(ratio)) <= math.log1p(THD_TOL):
            return rms, trials, failures
        if ratio < THD_TARGET:
            lo = (amp, ratio)
        else:
            hi = (amp, ratio)
    raise ModelError(f"1% THD not found within {THD_RUNS} runs: {trials} {failures}")


def two_tone(sim, params, vtune, dt=DT):
    amp = IM3_RMS * math.sqrt(2)
    record = sim.run(params, vtune, "twotone", IM3_STOP, amp=amp, f1=IM3_F1, f2=IM3_F2, tstart=IM3_START,
                     decim=_decim(IM3_STEP, dt), dt=dt)
    return measure.im3(record.samples, record.step, IM3_F1, IM3_F2)


def noise(sim, params, vtune, dt=DT, tstop=NOISE_STOP, seed=NOISE_SEED):
    """Rms over the whole record, and over its first NOISE_CHECK_STOP, which both simulators run."""
    record = sim.run(params, vtune, "noise", tstop, tstart=NOISE_START, decim=1, seed=seed, dt=dt)
    span = int(round((NOISE_CHECK_STOP - NOISE_START) / record.step))
    if len(record.samples) < span:
        raise ModelError(f"the noise record ({len(record.samples)} samples) is shorter than the checked span")
    whole = measure.noise_rms(record.samples, record.step, NOISE_LO, NOISE_HI)
    return whole, measure.noise_rms(record.samples[:span], record.step, NOISE_LO, NOISE_HI)


def figures(simulator, params, work, dt=DT, noise_stop=NOISE_STOP):
    """The model's figure set for one parameter file, from one simulator."""
    sim = simulator if isinstance(simulator, Simulator) else Simulator(simulator, work)
    start = time.time()
    log(f"model figures: {sim.name}, {params}, step {dt * 1e9:g} ns")
    sim.build()
    vtune, tuned, history = tune(sim, params, dt)
    out_rms, trials, failures = out_at_thd(sim, params, vtune, dt)
    im3_dbc = two_tone(sim, params, vtune, dt)
    log(f"  im3: {im3_dbc:.2f} dBc")
    vn, vn_check = noise(sim, params, vtune, dt, tstop=noise_stop)
    log(f"  noise: {1e6 * vn:.2f} uV rms, {NOISE_LO:g} to {NOISE_HI:g} Hz, {1e6 * vn_check:.2f} uV rms over "
        f"the first {1e3 * (NOISE_CHECK_STOP - NOISE_START):g} ms")
    result = {
        "f0_khz": tuned["f0_hz"] / 1e3,
        "bw_khz": tuned["bw_hz"] / 1e3,
        "peak_db": tuned["peak_db"],
        "vtune_v": vtune,
        "out_mv": out_rms * 1e3,
        "vn_uv": vn * 1e6,
        "dr_db": 20 * math.log10(out_rms / vn),
        "im3_dbc": im3_dbc,
        "vn_check_uv": vn_check * 1e6,
        "tune_runs": history,
        "thd_trials": trials,
        "thd_failures": failures,
        "seconds": time.time() - start,
    }
    log(f"  done in {result['seconds']:.1f} s")
    return result


def difference_db(name, a, b):
    """Disagreement of one figure in dB: a difference for dB figures, a ratio otherwise."""
    if name in DB_FIGURES:
        return abs(a - b)
    if a <= 0 or b <= 0:
        return math.inf if a != b else 0.0
    return abs(20 * math.log10(a / b))


def agreed(result):
    """The figures the two simulators are held to: noise and range over the span both of them run."""
    fig = {name: result[name] for name in FIGURES}
    fig["vn_uv"] = result["vn_check_uv"]
    fig["dr_db"] = 20 * math.log10(result["out_mv"] / result["vn_check_uv"]) + 60
    return fig


def both(params, work, dt=DT):
    """Verilator's figures, and Icarus's on a shorter noise record; raises ModelError if any figure the two
    share differs by more than 0.1 dB."""
    results = {"verilator": figures("verilator", params, work, dt),
               "icarus": figures("icarus", params, work, dt, noise_stop=NOISE_CHECK_STOP)}
    icarus, verilator = agreed(results["icarus"]), agreed(results["verilator"])
    worse = {}
    for name in FIGURES:
        d = difference_db(name, icarus[name], verilator[name])
        if not d <= AGREE_DB:
            worse[name] = (icarus[name], verilator[name])
    if worse:
        raise ModelError(f"Icarus and Verilator differ by more than {AGREE_DB} dB: {worse}")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.run", description="livq model figures")
    parser.add_argument("params", help="parameter file (name index value lines)")
    parser.add_argument("--simulator", choices=SIMULATORS + ("both",), default="icarus")
    parser.add_argument("--work", default="build/model", help="work folder for builds and records")
    parser.add_argument("--dt", type=float, default=DT, help="model step in seconds")
    args = parser.parse_args(argv)
    try:
        if args.simulator == "both":
            result = both(args.params, args.work, args.dt)["verilator"]
        else:
            result = figures(args.simulator, args.params, args.work, args.dt)
    except ModelError as exc:
        print(f"model: {exc}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
