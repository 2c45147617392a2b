import json

import numpy as np
import pytest

from drisa import logicbench, plant
from drisa import modelbench as mb
from drisa import slipmodel as sm


@pytest.fixture(scope="module")
def tt():
    return plant.load(plant.case_file("tt"))


@pytest.fixture(scope="module")
def lock(tt, tmp_path_factory):
    start, state = sm.cold_lock(tt, 24, tmp_path_factory.mktemp("lock"))
    assert start["locked"]
    return state


def test_large_kick_slips_with_a_flag(tt, lock):
    # 40 fC on the 0.4 pF C2 is 100 mV of vctrl, over a ring cycle of phase at tt
    slipped, flags = sm.slipped_cycles(plant.Plant.resume(tt, lock), 300, kick=(0.0, 40e-15))
    assert slipped >= 1 and flags > 0
    slipped, flags = sm.slipped_cycles(plant.Plant.resume(tt, lock), 300, kick=(0.0, -40e-15))
    assert slipped <= -1 and flags > 0


def test_tiny_kick_does_not_slip(tt, lock):
    slipped, flags = sm.slipped_cycles(plant.Plant.resume(tt, lock), 300, kick=(1e-9, 0.5e-15))
    assert (slipped, flags) == (0, 0)


def test_no_kick_no_slip(tt, lock):
    assert sm.slipped_cycles(plant.Plant.resume(tt, lock), 100) == (0, 0)


def test_offset_moves_the_held_difference_at_lock(tt):
    for held in (-0.110, 0.220):
        changed = sm.offset_params(tt, held)
        assert -changed.pump_offset_a / changed.pump_gm * 1e3 == pytest.approx(held * 1e3, abs=1e-6)
    # past the held table's peak there is no lock point
    assert sm.offset_params(tt, float(tt.held_v.max()) + 0.05) is None


def test_seed_share_takes_the_average_part_way(tt, lock):
    loop = plant.Plant.resume(tt, lock)
    loop.held_average = 0.3
    outputs = dict(loop.outputs, slip_clr=1)
    loop.step(outputs)
    share = plant.seed_share("tt", float(tt.pulse_width_s[outputs["trim"]]))
    assert loop.held_average == pytest.approx(0.3 + share * (loop.held - 0.3), abs=1e-12)
    assert 0.067 <= share <= 0.157


def test_seed_share_reads_the_width_between_points():
    shares = {"tt": ((40e-12, 0.4), (440e-12, 0.8))}
    assert plant.seed_share("tt", 240e-12, shares) == pytest.approx(0.6)
    assert plant.seed_share("tt", 10e-12, shares) == pytest.approx(0.4)
    with pytest.raises(plant.PlantError):
        plant.seed_share("tt", 1e-10, {"tt": ((40e-12, 0.4), (30e-12, 0.8))})


def test_clear_cycles_from_the_rtl(tmp_path):
    rtl = tmp_path / "ctrl.sv"
    rtl.write_text("module m;\n    localparam int SLIP_CLEAR_CYCLES = 4;\nendmodule\n")
    assert plant.clear_cycles(rtl) == (4, True)
    rtl.write_text("module m;\nendmodule\n")
    assert plant.clear_cycles(rtl) == (1, False)
    rtl.write_text("module m;\n    localparam SLIP_CLEAR_CYCLES = four;\nendmodule\n")
    with pytest.raises(plant.PlantError):
        plant.clear_cycles(rtl)


def test_garbled_plant_fails(tmp_path, capsys, monkeypatch):
    folder = tmp_path / "plants"
    folder.mkdir()
    data = json.loads(plant.case_file("tt").read_text())
    data.pop("pump_gm")
    (folder / "plant_tt.json").write_text(json.dumps(data))
    monkeypatch.setenv("DRISA_PLANTS", str(folder))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert sm.main(["--corners", "tt", "--workdir", str(tmp_path / "run")]) == 1
    assert "pump_gm" in capsys.readouterr().err


def test_held_noise_follows_the_slope(tt):
    # the held table's steepest slope at tt is about 13.5 mV/ps
    assert mb.held_noise(tt, 1e-12) * 1e3 == pytest.approx(13.5, rel=0.1)
    assert mb.held_noise(tt, 2e-12) == pytest.approx(2 * mb.held_noise(tt, 1e-12))


def test_offset_bandwidth_falls_with_the_slope(tt):
    p = plant.model_params(tt, 24, int(np.argmin([abs(float(c(0.35)) - 6e9) for c in tt.curves])), 8)
    zero = mb.model.linear(mb.offset_held(p, 0.0), sampled=True)
    high = mb.model.linear(mb.offset_held(p, 0.22), sampled=True)
    assert high.bandwidth < 0.9 * zero.bandwidth
    assert mb.model.lock_phase(mb.offset_held(p, 0.1)) != mb.model.lock_phase(mb.offset_held(p, -0.1))
