"""Three-state enable and disable arcs"""

import multiprocessing
import re
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from padrate import arcs, kit, spec, store, tables

CORNER = "typ_1p2V_3p3V_25C"
CELL = "sg13g2_IOPadTriOut16mA"
ENABLE = f"{CELL}.c2p_en.pad.enable"
DISABLE = f"{CELL}.c2p_en.pad.disable"
VERILOG = Path(__file__).parent / "cases" / "three_state_pad.v"

# Table load 1 pF, simulated as 1 pF less the pad's own driver-off capacitance
SLEW = 0.02
LOAD = 1.0
PAD_CAPACITANCE = 0.158
EXTERNAL = round(LOAD - PAD_CAPACITANCE, 6)

SECOND_PULL = 2e3
PORT_LOAD = 2.0


def in_child(function, *args):
    """Run a function in a fresh process, since a process holds one ngspice session."""
    with ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("spawn")) as pool:
        return pool.submit(function, *args).result(timeout=600)


def arc_bound(value):
    accuracy = spec.timing()
    return tables.bound(value, accuracy["unseen_pct"], accuracy["unseen_ps"])


def enable_delays(root):
    """The enable rise delay with the pad held by the weak pull, and with the pad set by an initial condition."""
    from padrate import characterize, decks, measure, models, netlist, ngspice
    characterize._start_worker(root, CORNER, 1, models.CORRECTED, netlist.write(root, models.CORRECTED))
    worker = characterize._worker["state"]
    corner, session = worker.corner, worker.session
    arc = arcs.arc_named(ENABLE)
    held, _ = characterize._timing_run(arc, "rise", SLEW, LOAD, "fast", None, EXTERNAL)

    # the same deck without the pull; .ic holds the pad at 0 V for the operating point only
    text = decks.render("delay.sp.j2", cell=arc.cell, related=arc.related, pin=arc.pin, corner=corner,
                        models=worker.models, netlist=worker.netlist, input_swing=corner.vdd,
                        sides=["c2p"], hold=None, ports=worker.ports[arc.cell])
    text = text[:text.rindex(".end")] + f".ic v({arc.pin})=0\n.end\n"
    session.load("enable_without_hold", text)
    end = decks.ramp(session, 0.0, corner.vdd, SLEW * 1e-9 / 0.8)
    session.command(f"alter @vside_c2p[dc] = {corner.vdd:g}")
    session.command(f"alter cload c={EXTERNAL * 1e-12:.6g}")
    stop = ngspice.Stop(arc.pin, end, above=(1 - arcs.SETTLE_SHARE) * corner.iovdd)
    run = session.transient(arcs.TIME_STEP, end + arcs.SETTLE_WINDOW, "fast", None, stop,
                            vectors=(arc.related, arc.pin))
    assert run.status == "settled", run.log[-3:]
    unheld = measure.timing(run.vectors["time"], run.vectors[arc.related], run.vectors[arc.pin], corner.vdd,
                            corner.iovdd, True, True, arcs.edge_thresholds(worker.header, "rise", True))
    return held["delay"], unheld["delay"] * 1e9


def disable_points(root):
    """Both disable edges by the whole point procedure, with the 1 kohm pull and with the second pull."""
    from padrate import characterize, models, netlist
    characterize._start_worker(root, CORNER, 1, models.CORRECTED, netlist.write(root, models.CORRECTED))
    points = {}
    for pull in (arcs.PULL_OHMS, SECOND_PULL):
        arcs.PULL_OHMS = pull
        for edge in ("rise", "fall"):
            record = characterize.timing_point({"kind": "timing", "arc": DISABLE, "edge": edge, "slew": SLEW,
                                                "load": LOAD, "external": EXTERNAL, "role": "probe"})
            points[(pull, edge)] = record
    return points


def held_currents(root):
    """Pad voltage and pad-pin current of each disable edge at the start of the enable's fall."""
    from padrate import characterize, decks, models, netlist
    from padrate.decks import disable
    characterize._start_worker(root, CORNER, 1, models.CORRECTED, netlist.write(root, models.CORRECTED))
    worker = characterize._worker["state"]
    corner = worker.corner
    arc = arcs.arc_named(DISABLE)
    held = {}
    for edge in ("rise", "fall"):
        session = worker.circuit(arc.name, disable.deck(arc, corner, worker.ports[arc.cell], worker.models,
                                                        worker.netlist))
        end = decks.ramp(session, corner.vdd, 0.0, SLEW * 1e-9 / 0.8)
        for name, level in arc.levels(edge).items():
            session.command(f"alter @vside_{name}[dc] = {arcs.level_volts(level, name, corner):g}")
        session.command(f"alter @vpull[dc] = {arcs.pull_rail(arc, edge, corner):g}")
        session.command(f"alter cload c={EXTERNAL * 1e-12:.6g}")
        run = session.transient(arcs.TIME_STEP, end, "fast", vectors=(arc.pin, disable.PROBE))
        assert run.status == "ended", run.log[-3:]
        held[edge] = tuple(float(np.interp(arcs.EDGE_START, run.vectors["time"], run.vectors[name]))
                           for name in (arc.pin, disable.PROBE))
    return held


@pytest.fixture(scope="module")
def pulls(tmp_path_factory):
    return in_child(disable_points, str(tmp_path_factory.mktemp("pulls")))


def test_hold_against_an_initial_condition(tmp_path):
    held, unheld = in_child(enable_delays, str(tmp_path))
    fifth = arc_bound(unheld) / 5
    print(f"{ENABLE} rise at {SLEW:g} ns, {LOAD:g} pF: delay {held:.4f} ns with the {arcs.HOLD_OHMS / 1e3:g} kohm "
          f"hold, {unheld:.4f} ns from .ic, {abs(held - unheld) / fifth:.2f} of a fifth of the bound")
    assert abs(held - unheld) <= fifth


# A listed miss (signoff/pending, test:disable_delay_against_a_second_pull): the pad current halves once the
# driver's resistance reaches the pull's, so a weaker pull moves the event later.
@pytest.mark.xfail(strict=True, reason="the disable delay moves with the pull resistor; listed in signoff/pending")
def test_disable_delay_against_a_second_pull(pulls):
    shares, figures = [], []
    for edge in ("rise", "fall"):
        first, second = pulls[(arcs.PULL_OHMS, edge)], pulls[(SECOND_PULL, edge)]
        shares.append(abs(second["delay"] - first["delay"]) / (arc_bound(first["delay"]) / 5))
        figures.append(f"{edge} {first['delay']:.4f} ns ({first['method']}) and {second['delay']:.4f} ns "
                       f"({second['method']}), {shares[-1]:.2f} of a fifth of the bound")
    print(f"{DISABLE} delay at {SLEW:g} ns, {LOAD:g} pF with {arcs.PULL_OHMS / 1e3:g} and {SECOND_PULL / 1e3:g} kohm "
          f"pulls: " + "; ".join(figures))
    assert max(shares) <= 1.0


def test_disable_transition_against_the_pull_tail(pulls):
    # Once the driver is off, the pull's current splits between the load and the pad's own capacitance, so the pad
    # pin keeps PAD_CAPACITANCE / LOAD of it, decaying with the pull's time constant. Below a load of ten times the
    # pad's capacitance, the lower threshold falls in that tail, and the transition grows with the pull by the
    # change of resistance times LOAD times ln(PAD_CAPACITANCE / LOAD / lower). The estimate leaves out the driver's
    # own turn-off, so it is held to the whole bound.
    lower = 0.1
    tail = (SECOND_PULL - arcs.PULL_OHMS) * LOAD * 1e-12 * np.log(PAD_CAPACITANCE / LOAD / lower) * 1e9
    shares, figures = [], []
    for edge in ("rise", "fall"):
        first, second = pulls[(arcs.PULL_OHMS, edge)], pulls[(SECOND_PULL, edge)]
        grown = second["transition"] - first["transition"]
        shares.append(abs(grown - tail) / arc_bound(second["transition"]))
        figures.append(f"{edge} {first['transition']:.4f} and {second['transition']:.4f} ns, {grown:.4f} ns apart, "
                       f"{shares[-1]:.2f} of the bound")
    print(f"{DISABLE} transition with {arcs.PULL_OHMS / 1e3:g} and {SECOND_PULL / 1e3:g} kohm pulls against a tail "
          f"of {tail:.4f} ns: " + "; ".join(figures))
    assert max(shares) <= 1.0


def test_held_disable_current_by_hand(tmp_path):
    held = in_child(held_currents, str(tmp_path))
    iovdd = kit.corner(CORNER).iovdd
    figures = []
    for edge, rail, sign in (("rise", iovdd, 1), ("fall", 0.0, -1)):
        pad, current = held[edge]
        expected = (rail - pad) / arcs.PULL_OHMS
        figures.append(f"{edge} pad {pad:.4f} V, {current * 1e3:.4f} mA against ({rail:g} V - v(pad)) / "
                       f"{arcs.PULL_OHMS:g} ohm = {expected * 1e3:.4f} mA")
        assert np.sign(current) == sign, figures[-1]
        assert abs(current - expected) <= 0.01 * abs(expected), figures[-1]
    print(f"{DISABLE} held current through vprobe: " + "; ".join(figures))


def test_load_axis_on_both_sides(sample_build, tmp_path):
    path = sample_build / "lib" / f"padrate_{CORNER}.lib"
    pin = kit.read_header(CORNER, path=path).pins[(CELL, "pad")]
    written = {edge: pin[f"{edge}_capacitance"] for edge in ("rise", "fall")}

    # OpenSTA adds the pad's own capacitance to the port's load
    script = tmp_path / "load.tcl"
    script.write_text(f"read_liberty {path.resolve()}\n"
                      f"read_verilog {VERILOG.resolve()}\n"
                      "link_design three_state_pad\n"
                      f"set_load {PORT_LOAD:g} [get_ports pad]\n"
                      f"set_input_transition {SLEW:g} [get_ports {{c2p c2p_en}}]\n"
                      "report_dcalc -from driver/c2p -to driver/pad -digits 6\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    used = {}
    for edge, block in zip(("rise", "fall"), re.split(r"\nc2p v -> pad v\n", done.stdout)):
        used[edge] = {float(value) for value in re.findall(r"total_output_net_capacitance = ([0-9.]+)", block)}

    # the store simulated each table load less the same capacitance
    timing = pd.read_parquet(store.folder(sample_build, CORNER) / "timing.parquet")
    rows = timing[timing["arc"].isin([arc.name for arc in arcs.ARCS if (arc.cell, arc.pin) == (CELL, "pad")])]
    offsets = {edge: rows[rows["edge"] == edge]["load"] - rows[rows["edge"] == edge]["external"]
               for edge in ("rise", "fall")}

    print(f"{CELL} pad, written rise/fall capacitance {written['rise']:.6f}/{written['fall']:.6f} pF: OpenSTA's load "
          f"on a {PORT_LOAD:g} pF port {sorted(used['rise'])}/{sorted(used['fall'])} pF; store load less external "
          f"over {len(rows)} points {offsets['rise'].min():.6f} to {offsets['rise'].max():.6f}/"
          f"{offsets['fall'].min():.6f} to {offsets['fall'].max():.6f} pF")
    # six decimals, as written and as printed
    for edge in ("rise", "fall"):
        assert len(used[edge]) == 1
        assert abs(used[edge].pop() - (PORT_LOAD + written[edge])) <= 1e-6
        assert len(offsets[edge]) > 0
        assert (offsets[edge] - written[edge]).abs().max() <= 1e-6
