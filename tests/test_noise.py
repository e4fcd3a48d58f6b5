import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import numpy as np
import pytest

from datpipe import noise
from datpipe.noise import BOLTZMANN, integrated, root_sum_square, sampled, spectrum_file, terms
from datpipe.waves import MeasureError

CASES = Path(__file__).parent / "cases"
RC = CASES / "noise_rc.txt"  # ngspice .noise of 1 kohm across 1 pF at 27 C, 10 kHz to 10 GHz


def kt_over_c(capacitance, temperature):
    return np.sqrt(BOLTZMANN * (temperature + 273.15) / capacitance)


def test_rc_integrates_to_kt_over_c():
    assert spectrum_file(RC) == pytest.approx(kt_over_c(1e-12, 27), rel=0.03)


def test_rc_doubled_power_is_caught():
    table = np.loadtxt(RC, skiprows=1)
    doubled = integrated(table[:, 0], table[:, 1] * np.sqrt(2))
    assert doubled != pytest.approx(kt_over_c(1e-12, 27), rel=0.03)


def test_analytic_lowpass():
    frequency = np.logspace(4, 10, 121)
    corner = 1 / (2 * np.pi * 2e3 * 2e-12)
    density = np.sqrt(4 * BOLTZMANN * 300.15 * 2e3 / (1 + (frequency / corner) ** 2))
    assert integrated(frequency, density) == pytest.approx(kt_over_c(2e-12, 27), rel=0.03)


def test_sampled_storage_unit_at_85_c():
    assert sampled(0.5e-12, 85) == pytest.approx(99.4e-6, rel=0.01)
    assert sampled(0.5e-12, -20) == pytest.approx(83.6e-6, rel=0.01)


def test_root_sum_square_unequal_terms_either_order():
    assert root_sum_square(99e-6, 100e-6, 110e-6) == pytest.approx(178.6e-6, rel=1e-3)
    assert root_sum_square(110e-6, 99e-6, 100e-6) == pytest.approx(178.6e-6, rel=1e-3)
    assert root_sum_square(3.0, 4.0) == pytest.approx(5.0)
    assert root_sum_square(4.0, 3.0) == pytest.approx(5.0)


def test_garbled_spectrum_fails():
    with pytest.raises(MeasureError):
        spectrum_file(CASES / "waves_garbled.txt")


def test_wrong_columns_fail():
    with pytest.raises(MeasureError):
        spectrum_file(CASES / "waves_ok.txt")


def test_short_band_fails():
    frequency = np.logspace(4, 8, 81)
    with pytest.raises(MeasureError):
        integrated(frequency, np.full_like(frequency, 1e-9))


def test_negative_density_fails():
    frequency = np.logspace(4, 10, 121)
    density = np.full_like(frequency, 1e-9)
    density[5] = -1e-9
    with pytest.raises(MeasureError):
        integrated(frequency, density)


# CHARGE THROUGH THE RESET SWITCH
# The bench's reset term is the charge through the switch over Cs. On a resistor across a
# capacitor that charge is sqrt(kT C), so the charge over C is kT/C.


def test_switch_charge_of_an_rc_is_kt_over_c(tmp_path):
    shutil.copy(CASES / "noise_switch_charge.sp", tmp_path)
    result = subprocess.run(["ngspice", "-b", "noise_switch_charge.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    charge = spectrum_file(tmp_path / "noise_reset.txt")
    assert charge / 0.5e-12 == pytest.approx(kt_over_c(0.5e-12, 85), rel=0.02)
    # half the capacitance or a voltage read in place of the charge would be far off
    assert charge / 0.5e-12 != pytest.approx(kt_over_c(0.25e-12, 85), rel=0.2)
    assert charge != pytest.approx(kt_over_c(0.5e-12, 85), rel=0.5)
    # the summary of the same run holds the switch resistor alone, matching the spectrum
    found, total = noise.generators(tmp_path / "noise_reset_generators.txt")
    assert [(device, component) for device, component, value in found if value > 0] == [("r.xswitch.rswitch", "thermal")]
    assert total == pytest.approx(charge, rel=0.02)


# GROUPS OF GENERATORS
# noise_groups.txt is a small summary with known answers. Its device totals are 0.99, which the
# groups must leave out, and the input pair's group by component must not take M10.
KNOWN = {
    "pair thermal": 5e-5, "pair flicker": 5e-5, "pair gate": 1.3e-5, "sinks": 2e-5, "mirror": 2.5e-5,
    "boost": 1e-5, "bias": 1e-5, "array switches": 1.1e-5, "reset switch": 9e-6, "reference feed": 1.3e-5,
}


def test_groups_of_a_known_summary():
    parts, total = noise.groups(CASES / "noise_groups.txt")
    assert list(parts) == list(noise.GROUPS)
    for group, value in KNOWN.items():
        assert parts[group] == pytest.approx(value, rel=1e-6), group
    assert root_sum_square(*parts.values()) == pytest.approx(total, rel=1e-6)


def test_group_of_each_kind_of_name():
    assert noise.group_of("n.xdut.xamp.xm1.nsg13_lv_pmos", "idid") == "pair thermal"
    assert noise.group_of("n.xdut.xamp.xm2.nsg13_lv_pmos", "flicker") == "pair flicker"
    assert noise.group_of("n.xdut.xamp.xm2.nsg13_lv_pmos", "igig") == "pair gate"
    assert noise.group_of("n.xdut.xamp.xm10.nsg13_lv_pmos", "idid") == "mirror"
    assert noise.group_of("n.xdut.xamp.xm6.nsg13_lv_nmos", "idid") == "sinks"
    assert noise.group_of("n.xdut.xamp.xma2.nsg13_lv_pmos", "idid") == "boost"
    assert noise.group_of("n.xdut.xamp.xmt.nsg13_lv_pmos", "idid") == "bias"
    assert noise.group_of("n.xdut.xreset.xrs.nr1", "body thermal noise") == "reset switch"
    assert noise.group_of("rref", "thermal") == "reference feed"
    with pytest.raises(MeasureError):
        noise.group_of("n.xother.xm1.nsg13_lv_pmos", "idid")
    with pytest.raises(MeasureError):
        noise.group_of("n.xdut.xamp.xm1.nsg13_lv_pmos", "unknown")


def test_missing_group_fails():
    with pytest.raises(MeasureError, match="boost"):
        noise.groups(CASES / "noise_groups_missing.txt")


def test_garbled_summary_line_fails():
    with pytest.raises(MeasureError, match="unreadable"):
        noise.groups(CASES / "noise_groups_garbled.txt")


def test_missing_summary_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise.groups(tmp_path / "noise_read_generators.txt")


def test_groups_must_match_the_spectrum():
    total = root_sum_square(*KNOWN.values())
    assert noise.checked_groups(CASES / "noise_groups.txt", total * 1.015)["boost"] == pytest.approx(1e-5)
    for integral in (total * 1.03, total / 1.03):
        with pytest.raises(MeasureError, match="apart"):
            noise.checked_groups(CASES / "noise_groups.txt", integral)


# CAPACITANCES, FLOOR AND ROOM


def capacitance_folder(folder):
    shutil.copy(CASES / "noise_capacitances.txt", folder / "capacitances.txt")
    return folder


def test_capacitances_as_printed(tmp_path):
    ratio, feedback, storage = noise.capacitances(capacitance_folder(tmp_path))
    assert (ratio, feedback, storage) == pytest.approx((0.23366, 1.00304e-12, 0.50180842758e-12))


def test_missing_capacitance_fails():
    with pytest.raises(MeasureError, match="cf"):
        noise.printed(CASES / "noise_capacitances_missing.txt", ("c_read_ratio", "cf", "cs"))


def test_garbled_capacitance_fails():
    with pytest.raises(MeasureError):
        noise.printed(CASES / "noise_groups_garbled.txt", ("cf",))


def test_room_under_the_limit():
    assert noise.room(160e-6) == pytest.approx(120e-6)
    assert noise.room(120e-6) == pytest.approx(160e-6)
    assert noise.room(250e-6) == pytest.approx(-150e-6)


def spectrum(path, rms):
    """A flat density from 10 kHz to 10 GHz with the given rms."""
    frequency = np.logspace(4, 10, 601)
    density = np.full_like(frequency, rms / np.sqrt(frequency[-1] - frequency[0]))
    np.savetxt(path, np.column_stack([frequency, density]), header="frequency onoise_spectrum", comments="")


def test_terms_from_a_run_folder(tmp_path):
    total = root_sum_square(*KNOWN.values())
    shutil.copy(CASES / "noise_capacitances.txt", tmp_path / "capacitances.txt")
    # the reset summary in coulombs: the same groups scaled to a charge
    charge_scale = 1e-12
    lines = (CASES / "noise_groups.txt").read_text().splitlines()
    scaled = []
    for line in lines:
        name, value = line.rsplit("=", 1)
        scaled.append(f"{name}= {float(value) * charge_scale:.10e}")
    (tmp_path / "noise_reset_generators.txt").write_text("\n".join(scaled) + "\n")
    shutil.copy(CASES / "noise_groups.txt", tmp_path / "noise_read_generators.txt")
    spectrum(tmp_path / "noise_reset.txt", total * charge_scale)
    spectrum(tmp_path / "noise_read.txt", total)
    found = terms(tmp_path, 27)
    storage, feedback = 0.50180842758e-12, 1.00304e-12
    assert found["cs"] == pytest.approx(storage)
    assert found["gain"] == pytest.approx(storage / feedback)
    assert found["write"] == pytest.approx(kt_over_c(storage, 27))
    assert found["reset"] == pytest.approx(total * charge_scale / storage, rel=1e-3)
    assert found["read"] == pytest.approx(total * feedback / storage, rel=1e-3)
    assert found["switch"] == pytest.approx(9e-6 * charge_scale / storage)
    assert found["floor"] == pytest.approx(root_sum_square(found["write"], found["switch"]))
    assert found["read_groups"]["sinks"] == pytest.approx(2e-5 * feedback / storage)
    assert found["reset_groups"]["boost"] == pytest.approx(1e-5 * charge_scale / storage)


def test_missing_spectrum_fails(tmp_path):
    shutil.copy(CASES / "noise_capacitances.txt", tmp_path / "capacitances.txt")
    spectrum(tmp_path / "noise_reset.txt", 1e-16)
    with pytest.raises(MeasureError):
        terms(tmp_path, 27)
