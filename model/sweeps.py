# ==========================================================================
# sweeps.py  model curves against power, light and storage charge
# ==========================================================================

import csv
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import bench, blocks, harvest  # noqa: E402

POWERS = range(-30, 1)
LOADS = ((200e3, 1.0), (47e3, 3.0))
IRRADIANCES = (0.0, 0.05, 0.1, 0.2, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0)
CHARGE_POWERS = (-15, -20)
STORAGE = 1e-6
CHARGE_RAILS = np.round(np.arange(0.0, 1.41, 0.1), 3)
TRANSISTOR_POWERS = (-25, -20, -10, -5)
LOSSES = ("conduction", "reverse", "bias_path", "inductor", "parasitic", "mismatch", "limiter")


def write_table(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def point_row(point):
    return ([f"{100 * point.pce:.4f}", f"{point.rail:.5f}", int(point.within_tables)]
            + [f"{1e6 * point.losses[name]:.5f}" for name in LOSSES])


# --------------------------------------------------------------------------
# Curves
# --------------------------------------------------------------------------
def power_sweep(params, corner):
    rows = []
    for load, irradiance in LOADS:
        for p_dbm in POWERS:
            core = harvest.solve(params, p_dbm, load, irradiance)
            whole = harvest.solve(params, p_dbm, load, irradiance, with_control=True)
            rows.append([corner, f"{load:.0f}", irradiance, p_dbm] + point_row(core) + point_row(whole))
            print(f"power {p_dbm:4d} dBm load {load / 1e3:5.0f} kOhm {irradiance} W/m2: core {100 * core.pce:6.2f} % "
                  f"at {core.rail:.3f} V, with limiter {100 * whole.pce:6.2f} % at {whole.rail:.3f} V", flush=True)
    names = ["pce_pct", "rail_v", "within_tables"] + [f"{name}_uw" for name in LOSSES]
    header = ["corner", "load_ohm", "irradiance", "p_dbm"] + [f"core_{name}" for name in names] + [f"ip_{name}" for name in names]
    return header, rows


def irradiance_sweep(params, corner):
    rows = []
    for irradiance in IRRADIANCES:
        point = harvest.solve(params, -15, 200e3, irradiance)
        rows.append([corner, irradiance, f"{1e3 * point.v_pv_n:.2f}", f"{1e3 * point.v_pv_p:.2f}"] + point_row(point))
        print(f"light {irradiance:4.2f} W/m2: V_PV {1e3 * point.v_pv_n:6.1f} / {1e3 * point.v_pv_p:6.1f} mV, "
              f"{100 * point.pce:6.2f} % at {point.rail:.3f} V", flush=True)
    header = ["corner", "irradiance", "v_pv_n_mv", "v_pv_p_mv", "pce_pct", "rail_v", "within_tables"] + [f"{name}_uw" for name in LOSSES]
    return header, rows


def charge(params, threshold, p_dbm):
    """Time for the core to charge STORAGE from 0 V to the power-good threshold.

    C dV/dt = I_core(V) - I_ctrl(V), with I_core from the model at a held
    rail and I_ctrl the control blocks' current with the load switch open.
    The photocells start at their open-circuit voltage.
    """
    currents = np.array([harvest.solve(params, p_dbm, np.inf, 1.0, held_rail=max(rail, 1e-3)).load_current
                         for rail in CHARGE_RAILS])
    slope = lambda _, v: [(np.interp(v[0], CHARGE_RAILS, currents) - params.control(v[0])) / STORAGE]
    crossing = lambda _, v: v[0] - threshold
    crossing.terminal = True
    result = solve_ivp(slope, (0, 10.0), [0.0], events=crossing, max_step=1e-3, rtol=1e-6)
    reached = result.t_events[0].size > 0
    return (float(result.t_events[0][0]) if reached else None), result.t, result.y[0], currents


CHAIN_DECK = """\
* 1 uF charge from the model's core current, control blocks as transistors
.include {header}
{cells}

bcore     0 vrail i = pwl(v(vrail), {table})
cstore    vrail 0 {storage}
xref      vrail 0 vref nbias ref_ok                 ref_beta
xdivider  vrail 0 t_lim t_on t_off                  divider
xlimiter  vrail 0 vref t_lim nbias ref_ok           limiter
xpgcomp   vrail 0 vref t_on t_off nbias ref_ok pg   pgcomp
xloadsw   vrail 0 pg vsw                            loadsw
cwire_vref    vref    0  5f
cwire_nbias   nbias   0  5f
cwire_ref_ok  ref_ok  0  3f
cwire_t_lim   t_lim   0  3f
cwire_t_on    t_on    0  3f
cwire_t_off   t_off   0  3f
cwire_pg      pg      0  3f

.control
set num_threads=1
save v(vrail) v(pg) v(xlimiter.gate)
tran 10u {stop} 0 100u uic
meas tran gate_max max v(xlimiter.gate)
meas tran rail_end find v(vrail) at={stop}
echo "chain gate_max $&gate_max rail_end $&rail_end"
meas tran t_pg when v(pg)=0.5 rise=1
echo "chain t_pg $&t_pg"
.endc
.end
"""


def chain_charge(folder, header, p_dbm, currents, stop):
    """Time to pg on the same charge with the control blocks simulated as transistors.

    The core is the model's current against rail, a table source, so any
    transient of the control blocks on the way (the limiter's lead-capacitor
    kick at ref_ok) is in the run. Returns the time and the shunt gate's peak.
    """
    table = ", ".join(f"{rail:.3f}, {current:.6e}" for rail, current in zip(CHARGE_RAILS, currents))
    cells = "\n".join(f".include {ROOT / 'cells' / (name + '.spice')}" for name in blocks.CONTROL_CELLS)
    # pg may never rise, and then its measure and echo are the only errors
    log = blocks.simulate(folder, f"chain_m{abs(p_dbm)}", CHAIN_DECK.format(
        header=header, cells=cells, table=table, storage=STORAGE, stop=stop),
        tolerate=r"t_pg.*out of interval|&t_pg: no such variable")
    levels = re.search(r"chain gate_max (\S+) rail_end (\S+)", log)
    if not levels:
        raise blocks.BenchError(f"chain charge at {p_dbm} dBm gave no levels")
    found = re.search(r"chain t_pg (\S+)", log)
    return (float(found.group(1)) if found else None), float(levels.group(1)), float(levels.group(2))


# --------------------------------------------------------------------------
# Transistor points
# --------------------------------------------------------------------------
def transistor_point(arguments):
    folder, header, netlist, p_dbm, guess = arguments
    deck = bench.transistor_deck(bench.TRANSISTOR_BENCH, header, netlist)
    deck = re.sub(r"(?m)^\.param pdbm\s*=.*$", f".param pdbm    = {p_dbm}", deck)
    deck = re.sub(r"(?m)^\.param vguess\s*=.*$", f".param vguess  = {guess:.3f}", deck)
    log = blocks.simulate(folder, f"pce_{abs(p_dbm)}dbm", deck, timeout=7200)
    found = re.findall(r"^pce_pct\s*=\s*(\S+)", log, re.MULTILINE)
    rail = re.findall(r"^vrail_v = (\S+)$", log, re.MULTILINE)
    if "steady state not reached" in log or len(found) != 1:
        return p_dbm, None, None
    return p_dbm, float(found[0]), float(rail[0])


LIMITER_BENCH = ROOT / "benches" / "rail_0dbm.sp"
LIMITER_POINTS = ((-5, "47k"), (0, "47k"))


def limiter_point(arguments):
    """The whole IP's rail and PCE with its limiter, from the 0 dBm bench at another power and load."""
    folder, header, netlist, p_dbm, load = arguments
    deck = bench.transistor_deck(LIMITER_BENCH, header, netlist)
    deck = re.sub(r"(?m)^\.param pdbm\s*=.*$", f".param pdbm    = {p_dbm}", deck)
    deck = re.sub(r"(?m)^\.param rload\s*=.*$", f".param rload   = {load}", deck)
    try:
        log = blocks.simulate(folder, f"limiter_{abs(p_dbm)}dbm", deck, timeout=7200)
    except blocks.BenchError as error:
        return p_dbm, load, None, None, str(error)
    found = re.findall(r"^pce_pct\s*=\s*(\S+)", log, re.MULTILINE)
    rail = re.findall(r"^vrail_v = (\S+)$", log, re.MULTILINE)
    balance = re.findall(r"^lim_err_mv = (\S+)$", log, re.MULTILINE)
    if "steady state not reached" in log or len(found) != 1 or len(rail) != 1 or len(balance) != 1:
        return p_dbm, load, None, None, "no converged figure"
    return p_dbm, load, float(found[0]), float(rail[0]), f"limiter balance error {float(balance[0]):.2f} mV"


def main():
    folder = Path(bench.environment("SIGNOFF_DIR"))
    header = bench.environment("SIGNOFF_HEADER")
    netlist = bench.environment("SIGNOFF_NETLIST")
    corner = bench.environment("SIGNOFF_CORNER")

    params = blocks.parameters(folder, header, netlist)
    params.control, threshold = blocks.control_chain(folder, header)
    print(f"pg rises at {threshold:.4f} V; control current {1e9 * params.control(1.2):.1f} nA at 1.2 V")
    print(f"pg_rise_v = {threshold:.4f}")

    write_table(folder / "power.csv", *power_sweep(params, corner))
    write_table(folder / "irradiance.csv", *irradiance_sweep(params, corner))

    rows = []
    for p_dbm in CHARGE_POWERS:
        time, times, rails, currents = charge(params, threshold, p_dbm)
        text = f"{1e3 * time:.3f} ms" if time is not None else "not reached in 10 s"
        print(f"charge 1 uF at {p_dbm} dBm to {threshold:.3f} V: {text}; "
              f"core current {1e6 * currents[1]:.3f} uA at {CHARGE_RAILS[1]} V", flush=True)
        rows += [[corner, p_dbm, f"{t:.6e}", f"{v:.5f}"] for t, v in zip(times, rails)]
        stop = 2 * time if time is not None else 2.0
        chain_time, gate, rail_end = chain_charge(folder, header, p_dbm, currents, stop)
        if chain_time is None:
            print(f"chain charge at {p_dbm} dBm: pg did not rise in {1e3 * stop:.0f} ms, rail {rail_end:.3f} V "
                  f"at the end, shunt gate peak {1e3 * gate:.1f} mV", flush=True)
        else:
            print(f"chain charge at {p_dbm} dBm: pg at {1e3 * chain_time:.3f} ms, shunt gate peak {1e3 * gate:.1f} mV",
                  flush=True)
        print(f"charge_m{abs(p_dbm)}_ms = {1e3 * time:.4f}" if time is not None else f"charge_m{abs(p_dbm)}_reached = 0")
    write_table(folder / "charge.csv", ["corner", "p_dbm", "time_s", "rail_v"], rows)

    if corner == "tt":
        models = {p_dbm: harvest.solve(params, p_dbm, 200e3, 1.0) for p_dbm in TRANSISTOR_POWERS}
        jobs = [(folder, header, netlist, p_dbm, models[p_dbm].rail) for p_dbm in TRANSISTOR_POWERS]
        limiter_jobs = [(folder, header, netlist, p_dbm, load) for p_dbm, load in LIMITER_POINTS]
        with ProcessPoolExecutor(max_workers=int(os.environ.get("SWEEP_JOBS", "4"))) as pool:
            limiter_points = pool.map(limiter_point, limiter_jobs)
            points = list(pool.map(transistor_point, jobs))
            limiter_points = list(limiter_points)
        for p_dbm, load, pce, rail, reason in limiter_points:
            if pce is None:
                print(f"whole IP {p_dbm} dBm into {load}, 3 W/m2: no figure ({reason})", flush=True)
            else:
                print(f"whole IP {p_dbm} dBm into {load}, 3 W/m2: {pce:.3f} % at {rail:.4f} V, {reason}", flush=True)
        rows = []
        for p_dbm, pce, rail in points:
            model = models[p_dbm]
            if pce is None:
                print(f"transistor {p_dbm} dBm: steady state not reached")
                rows.append([corner, p_dbm, "", "", f"{100 * model.pce:.4f}", f"{model.rail:.5f}", ""])
                continue
            print(f"transistor {p_dbm} dBm: {pce:.3f} % at {rail:.4f} V, model {100 * model.pce:.3f} % at "
                  f"{model.rail:.4f} V, error {100 * model.pce - pce:+.3f} pp", flush=True)
            rows.append([corner, p_dbm, f"{pce:.4f}", f"{rail:.5f}", f"{100 * model.pce:.4f}", f"{model.rail:.5f}",
                         f"{100 * model.pce - pce:.4f}"])
        write_table(folder / "transistor.csv",
                    ["corner", "p_dbm", "pce_pct", "rail_v", "model_pce_pct", "model_rail_v", "error_pp"], rows)
    print("sweeps_done = 1")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BenchError, harvest.MissingParameter, ValueError) as error:
        print(f"sweeps failed: {error}", file=sys.stderr)
        sys.exit(1)
