import json
import math
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# The model package is imported first, because pfd_post puts benches/ on the path, where this
# file would stand in for it.
from model import budget, loop, params as model_params, relock, spur_sweep  # isort: skip
from benches import hold_post as hold, model_blocks, pfd_post, ringosc  # noqa: E402
from benches.model_blocks import V_MID, BlockError  # noqa: E402
from benches.ringosc import BANDS, OscError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PROCESSES = 3
F_REF = 50e6
VCTRL_POINTS = (0.5, 0.7, 0.85, 1.0, 1.2)
TAP_TARGET_HZ = 800e6
TAP_PERIODS = 8
TAP_STEPS = 200                              # points a period for phase spacing


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Bench:
    def __init__(self):
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = ringosc.supply_voltage(self.header)
        self.cpu = {}
        self.slots = threading.Semaphore(PROCESSES)

    def slot(self, function, *args):
        # Each job runs one ngspice at a time, so the semaphore bounds the processes.
        with self.slots:
            return function(*args)

    def deck(self, name, title, body, extra=()):
        text = model_blocks.assemble(title, self.header, self.netlist, body, extra)
        log, cpu = model_blocks.run_deck(self.folder, name, text)
        self.cpu[name] = cpu
        return log

    # BLOCKS

    def pump(self):
        log = self.deck("model_pump", "Pump currents at V_mid", model_blocks.pump_deck())
        return model_blocks.pump_figures(log)

    def pfd(self):
        offsets = model_blocks.sampler_offsets()
        self.deck("model_pfd", "PFD reset delay and sampler offset", model_blocks.pfd_deck())
        waves = pfd_post.read_wrdata(str(self.folder / "model_pfd.dat"))
        cycles = pfd_post.analyse(waves, [offset * 1e12 for offset in offsets], 1)
        zero = [cycle for cycle in cycles if cycle["nominal"] == 0]
        if len(zero) != 1:
            raise BlockError("no single cycle at zero offset")
        late = [cycle["late"] for cycle in cycles]
        return {"reset_delay_s": zero[0]["overlap"], "sampler_offset_s": model_blocks.sampler_offset(offsets, late)}

    def filter_and_regulator(self, taps):
        lf = model_blocks.subcircuit(Path(self.netlist).read_text(), "lf")
        elements = model_blocks.filter_elements(lf)
        wires = model_blocks.wire_caps((ROOT / "circuits" / "pll.spice").read_text() + lf, ["vctrl", "vc3"])
        load_ohm = taps["vreg"] / taps["ireg"]
        load_f = taps["ireg"] / (taps["vreg"] * taps["f_hz"])
        self.deck("model_ac", "Filter devices, pump and regulator in AC at V_mid",
                  model_blocks.ac_deck(elements, load_ohm, load_f))
        return model_blocks.ac_figures(model_blocks.read_table(self.folder / "model_ac.dat"), wires)

    def hold_path(self):
        log = self.deck("model_hold", "Pump and filter with the hold closed", model_blocks.hold_deck())
        modes = hold.parse(log)
        values = hold.figures(modes)
        values["v_mid_v"] = (modes["down"]["vref"] + modes["up"]["vref"]) / 2
        return values

    def divider(self):
        self.deck("model_divider", "Divider and retimer latency", model_blocks.divider_deck(),
                  extra=[ROOT / "circuits" / "divider.spice"])
        table = model_blocks.read_table(self.folder / "model_divider.dat")
        return model_blocks.divider_latency(table, self.vdd)

    # RING

    def ring_point(self, vctrl):
        bands = list(range(BANDS))
        periods = 2 if vctrl < 0.65 else 3
        skip = 1 if vctrl < 0.65 else 1.5
        return ringosc.sweep(self.folder, self.header, self.netlist, vctrl, bands, periods=periods, skip=skip)

    def taps(self, middle):
        # The band nearest the target at V_mid, as the band search would pick it.
        band = min(middle, key=lambda code: abs(middle[code] - TAP_TARGET_HZ))
        frequency = middle[band]
        settle = max(ringosc.SETTLE_S, 4 / frequency)
        stop = settle + (TAP_PERIODS + 2) / frequency
        step = 1 / (TAP_STEPS * frequency)
        name = "model_taps"
        text = ringosc.deck(self.header, self.netlist, [(band, V_MID, 0.0)], stop, step, f"{name}.dat")
        text = text.replace(f"wrdata {name}.dat ", f"wrdata {name}.dat " + " ".join(f"v(tap{k})" for k in range(8)) + " ")
        _, self.cpu[name] = model_blocks.run_deck(self.folder, name, text)
        wave = model_blocks.read_table(self.folder / f"{name}.dat")
        errors, period = model_blocks.tap_errors(wave["time"], [wave[f"v(tap{k})"] for k in range(8)], self.vdd,
                                                 TAP_PERIODS)
        edges = model_blocks.crossings(wave["time"], wave["v(tap0)"], self.vdd / 2)[-(TAP_PERIODS + 1):]
        vreg = model_blocks.mean_over(wave["time"], wave["v(vreg)"], edges[0], edges[-1])
        ireg = model_blocks.mean_over(wave["time"], wave["i(vprobe)"], edges[0], edges[-1])
        if not vreg > 0 or not ireg > 0:
            raise BlockError(f"ring draws {ireg:g} A at {vreg:g} V")
        return {"band": band, "f_hz": 1 / period, "errors": errors, "vreg": vreg, "ireg": ireg}


def parameters(pump, pfd, held, ac, divider, bands, taps, not_measured=()):
    """The loop model's parameter set from the block runs at this corner."""
    return {
        "corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
        "source": "schematic",
        "f_ref_hz": F_REF,
        "pump": {"unit_a": pump["unit_a"], "up_scale": pump["up_scale"], "down_scale": pump["down_scale"],
                 "reset_delay_s": pfd["reset_delay_s"], "sampler_offset_s": pfd["sampler_offset_s"]},
        "filter": {"r1_ohm": ac["r1_ohm"], "c1_f": ac["c1_f"], "c2_f": ac["c2_total_f"], "r3_ohm": ac["r3_ohm"],
                   "c3_f": ac["c3_total_f"], "r_hold_ohm": held["hold_ohm"], "v_mid_v": held["v_mid_v"]},
        "regulator": {"gain": ac["reg_gain"], "pole_hz": ac["reg_pole_hz"]},
        "ring": {"bands": bands, "tap_error_s": taps["errors"], "tap_f_hz": taps["f_hz"]},
        "divider": {"latency_s": divider["divider_s"], "f_hz": 1 / divider["period_s"]},
        # Path skew needs a run per tap and is left to the divider bench.
        "retimer": {"latency_s": divider["retimer_s"], "f_hz": 1 / divider["period_s"], "skew_s": [0.0] * 8},
        "not_measured": ["retimer.skew_s", *not_measured],
    }


def run():
    bench = Bench()
    started = time.time()
    pool = ThreadPoolExecutor(max_workers=4 + len(VCTRL_POINTS))
    try:
        points = {V_MID: pool.submit(bench.slot, bench.ring_point, V_MID)}
        divider = pool.submit(bench.slot, bench.divider)
        points[VCTRL_POINTS[0]] = pool.submit(bench.slot, bench.ring_point, VCTRL_POINTS[0])
        taps = pool.submit(lambda: bench.slot(bench.taps, points[V_MID].result()))
        pump = pool.submit(bench.slot, bench.pump)
        pfd = pool.submit(bench.slot, bench.pfd)
        held = pool.submit(bench.slot, bench.hold_path)
        points.update({vctrl: pool.submit(bench.slot, bench.ring_point, vctrl)
                       for vctrl in VCTRL_POINTS if vctrl not in points})

        pump, pfd, held = pump.result(), pfd.result(), held.result()
        found = {vctrl: future.result() for vctrl, future in points.items()}
        table = {}
        for band in range(BANDS):
            missing = [vctrl for vctrl in VCTRL_POINTS if band not in found[vctrl]]
            if missing:
                raise BlockError(f"band {band} has no frequency at {missing} V")
            table[band] = [found[vctrl][band] for vctrl in VCTRL_POINTS]
        taps = taps.result()
        ac = bench.filter_and_regulator(taps)
        divider = divider.result()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    bands = [{"band": band, "vctrl_v": list(VCTRL_POINTS), "f_hz": table[band]} for band in range(BANDS)]
    params = parameters(pump, pfd, held, ac, divider, bands, taps)
    with open(bench.folder / "params.json", "w") as handle:
        json.dump(params, handle, indent=1)
        handle.write("\n")

    # BLOCK FIGURES
    figures = {
        "unit_ua": pump["unit_a"] * 1e6,
        "up_scale": pump["up_scale"],
        "down_scale": pump["down_scale"],
        "reset_ps": pfd["reset_delay_s"] * 1e12,
        "sampler_offset_ps": pfd["sampler_offset_s"] * 1e12,
        "r1_kohm": ac["r1_ohm"] / 1e3,
        "r1_hold_run_kohm": held["r1_ohm"] / 1e3,
        "c1_pf": ac["c1_f"] * 1e12,
        "c2_pf": ac["c2_total_f"] * 1e12,
        "c2_pump_ff": ac["pump_f"] * 1e15,
        "r3_kohm": ac["r3_ohm"] / 1e3,
        "c3_pf": ac["c3_total_f"] * 1e12,
        "hold_ohm": held["hold_ohm"],
        "v_mid_v": held["v_mid_v"],
        "reg_gain": ac["reg_gain"],
        "reg_pole_mhz": ac["reg_pole_hz"] / 1e6,
        "divider_latency_ps": divider["divider_s"] * 1e12,
        "retimer_latency_ns": divider["retimer_s"] * 1e9,
        "tap_band": taps["band"],
        "tap_err_max_ps": max(abs(error) for error in taps["errors"]) * 1e12,
        "fmin_table_mhz": min(min(row) for row in table.values()) / 1e6,
        "fmax_table_mhz": max(max(row) for row in table.values()) / 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # LOOP BUDGET
    for name, value in budget.report(budget.parameters(params)).items():
        print(f"{name} = {value:.6g}")

    # COST OF THE CHARACTERISATION
    for name, value in sorted(bench.cpu.items()):
        print(f"cpu_{name}_s = {value:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"wall_s = {time.time() - started:.1f}")

    # FRACTIONAL SPUR, OFFSET TABLE AND RELOCK
    # A case that does not lock leaves its own figure out, and its row fails alone. A run that
    # cannot be made fails the bench.
    failures = []
    for name, part in (("spur", spur_part), ("table", table_part), ("relock", relock_part)):
        try:
            figures, cpu, misses = part(bench.folder)
        except (BlockError, loop.ModelError, model_params.ParamsError) as error:
            failures.append(f"{name}: {error}")
            continue
        for figure, value in figures.items():
            print(f"{figure} = {value:.6g}")
        print(f"{name}_cpu_s = {cpu:.1f}")
        for miss in misses:
            print(f"{name}: no figure, {miss}", file=sys.stderr)
    if failures:
        raise BlockError("; ".join(failures))


FIGURE = re.compile(r"^(\w+) = (.*)$", re.MULTILINE)


def printed_figures(text, required, optional=()):
    """Figures printed once each as "name = number": a required one missing, any printed twice or
    garbled raises BlockError."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name not in required and name not in optional:
            continue
        if name in found:
            raise BlockError(f"{name} printed twice")
        found[name] = model_blocks.number(value.strip())
    missing = [name for name in required if name not in found]
    if missing:
        raise BlockError(f"{', '.join(missing)} not printed")
    return found


def sweep_process(folder, log, extra=()):
    done = subprocess.run([sys.executable, "-m", "model.spur_sweep", str(folder / "params.json"), *extra], cwd=ROOT,
                          capture_output=True, text=True)
    (folder / log).write_text(done.stdout + done.stderr)
    return done


def spur_part(folder):
    """The real-number model's fraction sweep on this corner's parameters, logged in spur.log. The
    learning figures come from the same runs and stand even when a case leaves no spur figure."""
    done = sweep_process(folder, "spur.log")
    if done.returncode not in (0, spur_sweep.MISSED):
        raise BlockError(f"spur sweep exited with {done.returncode}, see spur.log")
    figures = printed_figures(done.stdout, ("cpu_s",), ("frac_spur_dbc", "learn_err_lsb", "learn_us"))
    misses = [name for name in ("frac_spur_dbc", "learn_err_lsb") if name not in figures]
    if (done.returncode == 0) != (not misses):
        raise BlockError(f"spur sweep exited with {done.returncode} but left out {misses or 'nothing'}")
    return figures, figures.pop("cpu_s"), [f"{name}, see spur.log" for name in misses]


def table_part(folder):
    """The true tap errors frozen in the table against no table, K/M 0.01 to 0.99, logged in table.log."""
    done = sweep_process(folder, "table.log", ["--frozen"])
    if done.returncode != 0:
        raise BlockError(f"frozen-table sweep exited with {done.returncode}, see table.log")
    figures = printed_figures(done.stdout, ("cpu_s", "table_gain_db_max", "table_spur_dbc_max"))
    return figures, figures.pop("cpu_s"), []


def relock_part(folder):
    """Cold start at N = 10.5 and relock to 15.7 with the whole logic."""
    outcome = relock.cold_start_and_relock(model_params.load(folder / "params.json"))
    figures = {name: outcome[name] for name in ("cold_start_us", "relock_us") if outcome[name] is not None}
    misses = [f"{name}, no lock" for name in ("cold_start_us", "relock_us") if outcome[name] is None]
    return figures, outcome["run"].cpu, misses


def main():
    try:
        run()
    except (BlockError, OscError, budget.BudgetError, hold.HoldError, pfd_post.WaveError, loop.ModelError, OSError,
            KeyError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
