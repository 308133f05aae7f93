import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import channel_run as cr  # noqa: E402

CYCLE = 50e-9
ENABLE_S = 0.5e-6
PRST_CYCLES = 16


def test_logic_loads_from_a_path_with_capitals(tmp_path, monkeypatch):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    # a missing .vvp makes d_cosim hang, so it is checked before the run
    assert cr.VVP.exists(), "build/logic/hc_ctrl_cosim.vvp is missing, run make logic first"

    # the logic and the run folder both under names that ngspice would lowercase
    logic = tmp_path / "Clone" / "Logic"
    logic.mkdir(parents=True)
    shutil.copy(cr.VVP, logic)
    monkeypatch.setattr(cr, "VVP", logic / cr.VVP.name)
    folder = tmp_path / "Clone" / "RunFolder"
    folder.mkdir()

    deck = f"""hc_ctrl from a clone path with capitals
.param vdd=1.2
vdd vdd 0 {{vdd}}
vrst rst_n 0 pwl(0 0 0.2u 0 0.202u {{vdd}})
ven en 0 pwl(0 0 {ENABLE_S:g} 0 {ENABLE_S + 2e-9:g} {{vdd}})
vbiasok biasok 0 {{vdd}}
vquiet quiet 0 0
vhitl hitl 0 0
vhith hith 0 0
{cr.logic_lines()}
.control
set num_threads=1
tran 1n 2.5u
let prst_fall = -1
meas tran prst_fall when v(prst)=0.6 fall=1
echo "prst_fall = $&prst_fall"
.endc
.end
"""
    log = cr.run(folder, "logic_path", deck)

    # prst falls 16 cycles after the clock edge that takes the enable in
    prst_fall = cr.echoed(log, "prst_fall")
    assert prst_fall == pytest.approx(ENABLE_S + (PRST_CYCLES + 1.5) * CYCLE, abs=1.5 * CYCLE)
