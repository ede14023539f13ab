"""bias_gen start-up bench: the core must reach its running state however en and the supply rise.

bias_gen carries its real load, the four integrators of read_slice.sp on pbias with the
6 fF pbias wire. The integrators sit idle with win_b and dump high, dq and vref at vddq/2,
so each tail conducts into its sink switches as it does between windows. lck comes from a
pulse source through two kit inverters on vdd, as in benches/lane.py, so its buffers are
unpowered while the supply is low. Every run starts from 0 V with vdd and vddq ramped.

Two ways of raising en, each at three supply ramp times:
  with_supply  en from a logic inverter whose input stays low, so en rises with vdd
  after        en from the same inverter, rising 50 ps after the ramp ends, as at idle exit

Settled pbias and nbias are means over the last four lck periods. The settling time runs
from en's crossing of vdd/2, or from the end of the ramp when en rises with the supply,
until the mean of pbias over one lck period stays within 1 % of the final gate drive, as in
benches/integrator.py. A case ends in the running state when its pbias is still, lies within
2 mV of the running state and the start-up device carries under 1 % of the reference
current. The running state is the one that the after case with the shortest ramp reaches,
the lane's own sequence, and it must pass the same checks. The bench exits with 1 when any
case fails them.

A DC run forces nbias from 0 V to vdd with en high and reads the start-up's trip, the nbias
at which sup falls through vdd/2, and how far the running nbias lies above it.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from integrator import moving_mean, settle_time, window_mean  # noqa: E402
from readslice import measure, spice  # noqa: E402

UI = 78.125e-12
CLOCK_PERIOD = 2 * UI       # lck, 6.4 GHz
CLOCK_EDGE = 10e-12
ENABLE_EDGE = 20e-12
ENABLE_DELAY = 50e-12       # en after the ramp ends
RAMPS = (100e-12, 1e-9, 10e-9)
MODES = ("with_supply", "after")
RUN_AFTER = 8e-9            # simulated time after the ramp ends
STILL = 1e-9                # pbias must move under STILL_TOLERANCE over the last STILL
STILL_TOLERANCE = 0.5e-3
STATE_TOLERANCE = 2e-3
KICK_FRACTION = 0.01
SETTLE_FRACTION = 0.01
INTEGRATORS = 4

PROBES = ["v(vdd)", "v(en)", "v(pbias)", "v(nbias)", "v(xbias.pcore)", "v(xbias.sup)",
          "@n.xbias.nkick[ids]", "@n.xbias.npreference[ids]"]


# Measurement

def summary(table, vdd, ramp):
    """Settled pbias and nbias, settling time, and the start-up device's share.

    The settling time runs from en, or from the end of the ramp when en rises with the supply.
    """
    time = table["time"]
    stop = time[-1]
    end = stop - 4 * CLOCK_PERIOD
    pbias = window_mean(time, table["v(pbias)"], end, stop)
    earlier = window_mean(time, table["v(pbias)"], end - STILL, stop - STILL)
    nbias = window_mean(time, table["v(nbias)"], end, stop)
    kick = abs(window_mean(time, table["@n.xbias.nkick[ids]"], end, stop))
    reference = abs(window_mean(time, table["@n.xbias.npreference[ids]"], end, stop))
    rises = measure.edges(time, table["v(en)"], vdd / 2, rising=True)
    if rises.size == 0:
        raise ValueError("en never rises through vdd/2")
    start = max(rises[0], ramp)
    mean = moving_mean(time, table["v(pbias)"], CLOCK_PERIOD)
    try:
        settle = settle_time(time, mean, start, pbias, SETTLE_FRACTION * (vdd - pbias))
    except ValueError:
        settle = float("nan")
    return {"pbias": pbias, "nbias": nbias, "drift": pbias - earlier, "settle": settle,
            "kick": kick, "reference": reference, "sup": window_mean(time, table["v(xbias.sup)"], end, stop)}


def problems(case, running=None):
    """Reasons why CASE is not in the running state, empty when it is."""
    found = []
    if abs(case["drift"]) > STILL_TOLERANCE:
        found.append(f"pbias still moves {case['drift'] * 1e3:.2f} mV over the last {STILL * 1e9:g} ns")
    if not case["kick"] < KICK_FRACTION * case["reference"]:
        found.append(f"start-up device carries {case['kick'] * 1e9:.1f} nA against "
                     f"{case['reference'] * 1e9:.1f} nA in the reference")
    if np.isnan(case["settle"]):
        found.append("pbias never settles")
    if running is not None and abs(case["pbias"] - running["pbias"]) > STATE_TOLERANCE:
        found.append(f"pbias {case['pbias']:.4f} V against {running['pbias']:.4f} V running")
    return found


# Deck

def deck(folder, ramp, mode):
    """bias_gen and four idle integrators from 0 V, supplies ramped in RAMP."""
    stop = ramp + RUN_AFTER
    if mode == "with_supply":
        enable_input = "0"
    else:
        rise = ramp + ENABLE_DELAY
        enable_input = spice.edge_pwl([(rise, 0.0)], "{vdd}", ENABLE_EDGE)
    high = CLOCK_PERIOD / 2 - CLOCK_EDGE
    lines = [f"* bias_gen start-up, ramp {ramp * 1e9:g} ns, en {mode}",
             f".include {spice.header(folder)}",
             f".include {spice.netlist(folder, ['bias_gen', 'integrator'])}",
             f"vdd vdd 0 pwl(0 0 {ramp:.4e} {{vdd}})",
             f"vddq vddq 0 pwl(0 0 {ramp:.4e} {{vddq}})",
             "* dq and vref at vddq/2, ramped with vddq",
             "emiddle middle 0 vddq 0 0.5",
             "* en from a logic inverter on the ramped supply",
             f"ven_b en_b 0 {enable_input}",
             f"nen_p en en_b vdd vdd pmos_lvt l=20n nfin=2 {spice.junctions(2)}",
             f"nen_n en en_b 0 0 nmos_lvt l=20n nfin=2 {spice.junctions(2)}",
             "* lck through two kit inverters on the ramped supply",
             f"vlck lck_source 0 pulse(0 {{vdd}} 0 {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} {high:.4e} {CLOCK_PERIOD:.6e})",
             f"nlck_p1 lck_b lck_source vdd vdd pmos_lvt l=20n nfin=2 {spice.junctions(2)}",
             f"nlck_n1 lck_b lck_source 0 0 nmos_lvt l=20n nfin=2 {spice.junctions(2)}",
             f"nlck_p2 lck lck_b vdd vdd pmos_lvt l=20n nfin=3 {spice.junctions(3)}",
             f"nlck_n2 lck lck_b 0 0 nmos_lvt l=20n nfin=3 {spice.junctions(3)}",
             "cw_lck_b lck_b 0 {0.15f*wire*cscale}",
             "cw_lck lck 0 {4f*wire*cscale}",
             "xbias vdd 0 en lck pbias nbias bias_gen",
             "* idle integrators: window and dump inactive, tails into the sink switches",
             "cw_pbias pbias 0 {6f*wire*cscale}"]
    for index in range(INTEGRATORS):
        lines.append(f"xintegrator{index} vdd 0 middle middle vdd vdd 0 pbias outp{index} outn{index} integrator")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(PROBES),
              f"tran 1p {stop:.6e} 0 1p uic",
              "wrdata result.txt " + " ".join(PROBES), ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def trip_deck(folder, vdd):
    """bias_gen at DC with en high, lck low and nbias forced, for the start-up's trip."""
    lines = ["* bias_gen start-up trip against nbias",
             f".include {spice.header(folder)}",
             f".include {spice.netlist(folder, ['bias_gen'])}",
             "vdd vdd 0 {vdd}", "ven en 0 {vdd}", "vlck lck 0 0", "vnbias nbias 0 0",
             "xbias vdd 0 en lck pbias nbias bias_gen",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"dc vnbias 0 {vdd:.4f} 0.0025", "wrdata trip.txt v(xbias.sup)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def start_up_trip(base, vdd):
    """nbias at which the start-up's sup falls through vdd/2."""
    folder = base / "trip"
    folder.mkdir(parents=True, exist_ok=True)
    spice.run(trip_deck(folder, vdd), folder, "trip")
    table = spice.read(folder / "trip.txt", ["v(xbias.sup)"])
    nbias, sup = table[next(iter(table))], table["v(xbias.sup)"]
    below = np.nonzero(sup < vdd / 2)[0]
    if sup[0] < vdd / 2 or below.size == 0:
        raise spice.SimulationError(f"sup does not fall through vdd/2 as nbias rises: {sup[0]:.3f} V at 0 V")
    i = below[0]
    return float(np.interp(vdd / 2, [sup[i], sup[i - 1]], [nbias[i], nbias[i - 1]]))


def run_case(base, vdd, ramp, mode):
    name = f"ramp_{ramp * 1e12:.0f}ps_{mode}"
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    text, stop = deck(folder, ramp, mode)
    spice.run(text, folder, "startup")
    table = spice.read(folder / "result.txt", PROBES)
    spice.reaches(table["time"], stop, name)
    return name, summary(table, vdd, ramp)


def main():
    vdd = spice.corner()["vdd"]
    base = spice.workdir("bias_startup")
    cases = [(ramp, mode) for ramp in RAMPS for mode in MODES]
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda case: run_case(base, vdd, *case), cases))
    trip = start_up_trip(base, vdd)
    running = dict(results)[f"ramp_{RAMPS[0] * 1e12:.0f}ps_after"]
    failed = []
    print(f"corner {spice.corner_name()}")
    print(f"{'case':<26} {'pbias V':>8} {'nbias V':>8} {'settle ns':>9} {'sup V':>7} {'kick nA':>8}  state")
    worst = 0.0
    for name, case in results:
        reasons = problems(case, running)
        worst = max(worst, abs(case["pbias"] - running["pbias"]))
        print(f"{name:<26} {case['pbias']:8.4f} {case['nbias']:8.4f} {case['settle'] * 1e9:9.3f} "
              f"{case['sup']:7.3f} {case['kick'] * 1e9:8.2f}  {'running' if not reasons else 'wrong'}")
        for reason in reasons:
            print(f"  {name}: {reason}", file=sys.stderr)
        failed += reasons
    print(f"settled_pbias_v = {running['pbias']:.4f}")
    print(f"settled_nbias_v = {running['nbias']:.4f}")
    print(f"settle_from_en_ns = {running['settle'] * 1e9:.3f}")
    print(f"start_up_trip_v = {trip:.4f}")
    print(f"nbias_above_trip_mv = {(running['nbias'] - trip) * 1e3:.1f}")
    print(f"worst_state_spread_mv = {worst * 1e3:.2f}")
    print(f"wrong_cases = {sum(1 for name, case in results if problems(case, running))}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
