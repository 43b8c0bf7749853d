"""Released three-state pads against a pull"""

import math
import os
import subprocess

import numpy as np
import pytest

from padrate import kit, models, netlist

CORNER = "typ_1p2V_3p3V_25C"

# signoff's logic check pulls a released pad with this conductance for this long, against a 2 fF load
PULL_SIEMENS = 1.76e-5
PULL_SECONDS = 14.1e-9
LOAD_FARADS = 2e-15

# The pad must follow the pull as a capacitor of its written capacitance does, within this share of the swing, and
# sit within 10 percent of the pull's rail after five time constants
RC_SHARE = 0.05
SETTLE_SHARE = 0.10

DECK = """* released {cell} pad pulled to {rail} V
{models}
.include {netlist}
.temp {temp}
vvdd vdd 0 {vdd}
vvss vss 0 0
viovdd iovdd 0 {iovdd}
viovss iovss 0 0
{inputs}
xdut {ports} {cell}
cload pad 0 {load}
vpull pullrail 0 pwl(0 {start} 1n {start} 1.001n {rail})
rpull pad pullrail {ohms}
.options method=gear
.control
set num_threads=1
tran 10p {stop} 0 10p
wrdata {data} v(pad)
quit
.endc
.end
"""

CELLS = {"sg13g2_IOPadTriOut16mA": {"c2p": 0.0, "c2p_en": 0.0},
         "sg13g2_IOPadInOut30mA": {"c2p": 0.0, "c2p_en": 0.0}}


def _run(folder, cell, rail, start):
    corner = kit.corner(CORNER)
    ports = kit.check_cells([cell], corner_name=CORNER)[cell]
    inputs = "\n".join(f"v{pin} {pin} 0 {volts:g}" for pin, volts in CELLS[cell].items())
    data = folder / f"{cell}_{rail:g}.data"
    stop = 1e-9 + 6 * PULL_SECONDS
    deck = folder / f"{cell}_{rail:g}.sp"
    deck.write_text(DECK.format(cell=cell, rail=rail, start=start, models="\n".join(models.lines(corner)),
                                netlist=netlist.write(folder, models.CORRECTED), temp=corner.temp, vdd=corner.vdd,
                                iovdd=corner.iovdd, inputs=inputs, ports=" ".join(ports), load=LOAD_FARADS,
                                ohms=1 / PULL_SIEMENS, stop=stop, data=data.name))
    (folder / ".spiceinit").write_text((kit.kit_root() / "libs.tech/ngspice/.spiceinit").read_text())
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "PDK": kit.KIT})
    assert done.returncode == 0 and data.exists(), done.stdout[-2000:] + done.stderr[-2000:]
    columns = np.loadtxt(data, ndmin=2)
    return columns[:, 0], columns[:, 1]


@pytest.mark.parametrize("cell", list(CELLS))
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_released_pad_follows_a_pull(tmp_path, sample_build, cell, edge):
    iovdd = kit.corner(CORNER).iovdd
    rail, start = (iovdd, 0.0) if edge == "rise" else (0.0, iovdd)
    time, pad = _run(tmp_path, cell, rail, start)
    written = _own_capacitance(sample_build, cell, edge)
    tau = (written + LOAD_FARADS) / PULL_SIEMENS
    expected = 1 - math.exp(-PULL_SECONDS / tau)
    reached = abs(np.interp(1e-9 + PULL_SECONDS, time, pad) - start) / iovdd
    settled = abs(pad[-1] - rail) / iovdd
    print(f"{cell} pad {edge} through {1 / PULL_SIEMENS / 1e3:.1f} kohm: {reached * 100:.1f} percent of the swing "
          f"at {PULL_SECONDS * 1e9:g} ns against {expected * 100:.1f} by its written {written * 1e12:.4f} pF, "
          f"{settled * 100:.2f} percent from the rail after {6 * PULL_SECONDS * 1e9:.0f} ns")
    assert abs(reached - expected) <= RC_SHARE
    assert settled <= SETTLE_SHARE


def _own_capacitance(build, cell, edge):
    """The pad's written capacitance in F, from padrate's own Liberty of the CI sample."""
    library = build / "lib" / f"padrate_{CORNER}.lib"
    written = kit.read_header(CORNER, path=library)
    value = written.pins.get((cell, "pad"), {}).get(f"{edge}_capacitance")
    assert value is not None, f"{library} has no {edge}_capacitance of {cell} pad"
    return value * 1e-12
