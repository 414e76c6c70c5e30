import math

import numpy as np
import pytest

from model.doubler import Diode, Doubler
from model.harvest import (SWEEP_COLUMNS, Controller, Harvester, HarvestSwitch, Record, Start, Storage, compare_bench,
                           derivatives, initial_state, main, node_voltages, observe, read_sweep, run_record, write_sweep)
from model.delay import Delay
from model.droop import Divider
from model.fit import Parameters
from model.mems import Drive, Resonator
from model.trim_step import Trim, TrimError

PICO = 1e-12
MICRO = 1e-6


# RESONATOR
def test_capacitance_at_rest_and_at_the_stop():
    resonator = Resonator()
    assert resonator.capacitance(0.0) == pytest.approx(30.8 * PICO, rel=2e-3)
    assert resonator.capacitance(45 * MICRO) == pytest.approx(162 * PICO, rel=2e-3)
    assert resonator.capacitance(-45 * MICRO) == resonator.capacitance(45 * MICRO)


def test_capacitance_is_clamped_short_of_the_gap():
    resonator = Resonator()
    assert resonator.capacitance(60 * MICRO) == resonator.capacitance(49.5 * MICRO)
    assert math.isfinite(resonator.capacitance_slope(-60 * MICRO))


@pytest.mark.parametrize("position", [-30 * MICRO, 12 * MICRO, 44 * MICRO])
def test_capacitance_slope_is_the_derivative(position):
    resonator = Resonator()
    step = 1e-9
    numeric = (resonator.capacitance(position + step) - resonator.capacitance(position - step)) / (2 * step)
    assert resonator.capacitance_slope(position) == pytest.approx(numeric, rel=1e-5)


def test_electrostatic_force_closes_the_gap():
    resonator, still = Resonator(), Drive(acceleration=0.0)
    position = 20 * MICRO
    pull = (resonator.acceleration(0.0, position, 0.0, 5.0, still)
            - resonator.acceleration(0.0, position, 0.0, 0.0, still))
    assert pull == pytest.approx(0.5 * 25 * resonator.capacitance_slope(position) / resonator.mass, rel=1e-9)
    assert pull > 0
    mirrored = (resonator.acceleration(0.0, -position, 0.0, 5.0, still)
                - resonator.acceleration(0.0, -position, 0.0, 0.0, still))
    assert mirrored == pytest.approx(-pull, rel=1e-9)


def test_stops_push_back_on_either_side():
    resonator = Resonator()
    assert resonator.stop_force(44 * MICRO) == 0.0
    assert resonator.stop_force(46 * MICRO) == pytest.approx(-1000 * resonator.stiffness * 1 * MICRO)
    assert resonator.stop_force(-46 * MICRO) == pytest.approx(1000 * resonator.stiffness * 1 * MICRO)


def test_datasheet_stiffness_and_damping():
    resonator = Resonator()
    assert resonator.stiffness == pytest.approx(124, rel=5e-3)
    assert resonator.damping == pytest.approx(17.6e-3, rel=5e-3)


@pytest.mark.parametrize("frequency, quality, acceleration", [(56.0, 20.0, 0.1), (52.0, 10.0, 0.2)])
def test_linear_resonator_at_resonance(frequency, quality, acceleration):
    """Uncharged plates leave a linear resonator: amplitude Q a / w0^2, lagging the force by 90 degrees."""
    harvester = Harvester(resonator=Resonator(resonance=frequency, quality=quality),
                          drive=Drive(acceleration, frequency),
                          start=Start(vmems=0.0, p2=0.0, p1=0.0, position=0.0, velocity=0.0))
    record = run_record(harvester, 1.5, trace=True)
    trace = np.hstack(record.trace)
    late = trace[0] > 1.5 - 10 / frequency
    time, position = trace[0][late], trace[5][late]
    phase = 2 * np.pi * frequency * time
    (in_phase, quadrature), *_ = np.linalg.lstsq(np.column_stack([np.sin(phase), np.cos(phase)]), position,
                                                 rcond=None)
    expected = quality * acceleration / (2 * np.pi * frequency) ** 2
    assert quadrature == pytest.approx(-expected, rel=1e-2)
    assert abs(in_phase) < 1e-2 * expected
    assert record.cycles == 0 and record.vmems_peak == 0.0


# DIODE
def test_diode_passes_its_reference_current():
    diode = Diode()
    assert diode.current(0.325) == pytest.approx(200e-9, rel=1e-9)
    assert diode.current(0.0) == 0.0


def test_diode_decade_and_reverse():
    diode = Diode()
    decade = diode.slope * diode.thermal_voltage * math.log(10)
    assert decade == pytest.approx(0.0621, rel=1e-2)
    assert diode.current(0.325 - decade) == pytest.approx(20e-9, rel=1e-3)
    assert diode.current(-3.3) == pytest.approx(-diode.saturation_current, rel=1e-9)
    assert -2e-12 < diode.current(-3.3) < 0


def test_diode_stays_finite_far_forward():
    diode = Diode()
    currents = [diode.current(voltage) for voltage in (1.0, 1.2, 5.0)]
    assert all(math.isfinite(current) for current in currents)
    assert currents[0] < currents[1] < currents[2]


# DOUBLER
@pytest.mark.parametrize("vmems, p1, p2, position", [(2.9, 0.0, 2.9, -44e-6), (2.5, -3.1, -0.3, 10e-6),
                                                     (3.0, 0.3, 3.3, 45e-6)])
def test_node_voltages_from_their_charges(vmems, p1, p2, position):
    harvester = Harvester(start=Start(vmems=vmems, p1=p1, p2=p2, position=position))
    assert node_voltages(harvester, initial_state(harvester)) == pytest.approx((vmems, p1, p2, 2.0), abs=1e-12)


@pytest.mark.parametrize("vmems, p1, p2, conducting", [(2.0, 0.0, 2.5, "D3"), (2.0, 0.4, 2.0, "D2"),
                                                       (2.0, -2.0, -0.4, "D1")])
def test_each_diode_moves_charge_its_own_way(vmems, p1, p2, conducting):
    harvester = Harvester(start=Start(vmems=vmems, p1=p1, p2=p2, position=0.0))
    diode = harvester.doubler.diode
    rates = derivatives(harvester, closed=False)(0.0, initial_state(harvester))
    forward = {"D1": diode.current(-p2), "D2": diode.current(p1), "D3": diode.current(p2 - vmems)}
    assert forward[conducting] > 1e-9
    assert max(value for name, value in forward.items() if name != conducting) < 1e-11
    assert rates[2] == pytest.approx(forward["D3"])
    assert rates[3] == pytest.approx(-forward["D2"])
    assert rates[4] == pytest.approx(forward["D1"] - forward["D3"])


# HARVEST SWITCH
def test_switch_on_resistance_and_direction():
    switch = HarvestSwitch(3.17e6, 1.2)
    assert switch.current(3.0, 2.9) == pytest.approx(0.1 / 3.17e6, rel=1e-9)
    assert switch.current(2.9, 3.0) == pytest.approx(-switch.current(3.0, 2.9), rel=1e-9)
    assert switch.current(1.1, 0.0) == 0.0
    assert switch.current(3.0, 0.0) == pytest.approx(switch.current(3.0, 3.0 - 1.8), rel=1e-9)


def test_switch_from_its_bench_figures():
    switch = HarvestSwitch.from_bench(3.17e6, 196.0)
    assert switch.resistance == 3.17e6
    assert switch.discharge() == pytest.approx(196.0, rel=1e-6)
    assert 0.5 < switch.threshold < 2.0
    assert HarvestSwitch.from_bench(3.17e6, 150.0).threshold > switch.threshold


@pytest.mark.parametrize("figures", [(3.17e6, 400.0), (3.17e6, 0.0), (-3.17e6, 196.0), (3.17e6, float("nan"))])
def test_switch_figures_out_of_reach_fail(figures):
    with pytest.raises(ValueError):
        HarvestSwitch.from_bench(*figures)


# CONTROLLER
def test_thresholds_follow_the_divider():
    assert Controller(hysteresis=24.9e-3).rising_threshold == pytest.approx(3.0)
    assert Controller(hysteresis=24.9e-3).falling_threshold == pytest.approx(3.0 - 3.75 * 24.9e-3)
    assert Controller(divider_ratio=3.0, hysteresis=24.9e-3).rising_threshold == pytest.approx(2.4)
    assert Controller(divider_ratio=3.0, hysteresis=24.9e-3).falling_threshold == pytest.approx(2.4 - 3.0 * 24.9e-3)


def fitted(rise_fixed, fall_fixed):
    dividers = {8: Divider(3.6, 2.9, 0.8, 0.8, 0.0, 0.9, 0.0),
                9: Divider(3.7, 2.9, 0.8, 0.8, 0.0, 0.9, 0.0)}
    return Parameters(vref=0.8, offset=4e-3, hysteresis=30e-3, rise_delay=Delay(rise_fixed, 0.0),
                      fall_delay=Delay(fall_fixed, 0.0), shifter_rise=10e-6, shifter_fall=20e-6,
                      trim=Trim(dividers), input_noise=0.0)


def test_controller_from_fitted_blocks():
    controller = Controller.from_fit(fitted(100e-6, 300e-6), 8)
    assert controller.divider_ratio == pytest.approx(3.6)
    assert controller.reference == pytest.approx(0.8 + 4e-3 + 15e-3)
    assert controller.hysteresis == pytest.approx(30e-3)
    assert controller.delay == pytest.approx(215e-6)
    assert controller.rising_threshold == pytest.approx(3.6 * 0.819)
    assert controller.falling_threshold == pytest.approx(3.6 * 0.789)
    assert Controller.from_fit(fitted(300e-6, 100e-6), 8).delay == pytest.approx(215e-6)
    assert Controller.from_fit(fitted(100e-6, 300e-6), 9).divider_ratio == pytest.approx(3.7)
    with pytest.raises(TrimError):
        Controller.from_fit(fitted(100e-6, 300e-6), 16)


def small_mems_discharge(edge_charge):
    """VMEMS precharged on C1 alone (a MEMS of 1 fF, still), VSTORE held at 2.0 V."""
    return Harvester(resonator=Resonator(area=87e-6 * 3e-5), drive=Drive(acceleration=0.0),
                     controller=Controller(edge_charge=edge_charge), storage=Storage(start=2.0, held=True),
                     start=Start(vmems=3.2, p2=3.2, p1=0.0, position=0.0, velocity=0.0))


def test_switch_discharges_vmems_to_the_falling_threshold():
    """With VSTORE held, u = VMEMS - VSTORE follows du/dt = -(beta / 2 C) u (u + 2 a), a = VSTORE - Vth."""
    harvester = small_mems_discharge(edge_charge=0.0)
    controller, switch = harvester.controller, harvester.controller.switch
    record = run_record(harvester, 0.02)
    reservoir, offset = harvester.doubler.reservoir, 2.0 - switch.threshold
    start, end = 1.2, controller.falling_threshold - 2.0
    fall = reservoir / (offset * switch.gain) * math.log(start * (end + 2 * offset) / (end * (start + 2 * offset)))
    assert record.cycles == 1
    assert record.closings[0] == pytest.approx(controller.delay, rel=1e-6)
    assert record.openings[0] == pytest.approx(2 * controller.delay + fall, rel=2e-3)
    assert record.charge == pytest.approx(reservoir * (3.2 - record.vmems_low), rel=2e-3)
    assert 2.0 < record.vmems_low < controller.falling_threshold


def test_edge_charge_comes_from_vmems():
    plain = run_record(small_mems_discharge(edge_charge=0.0), 0.02)
    charged = run_record(small_mems_discharge(edge_charge=10e-12), 0.02)
    assert plain.charge - charged.charge == pytest.approx(10e-12, rel=0.05)


def test_refresh_opens_a_full_store_and_recloses():
    controller = Controller(refresh_period=0.01)
    harvester = Harvester(resonator=Resonator(area=87e-6 * 3e-5), drive=Drive(acceleration=0.0),
                          controller=controller, storage=Storage(start=3.1, held=True),
                          start=Start(vmems=3.2, p2=3.2, p1=0.0, position=0.0, velocity=0.0))
    record = run_record(harvester, 0.015)
    assert record.cycles == 2
    assert record.openings == pytest.approx([0.01])
    assert record.closings == pytest.approx([controller.delay, 0.01 + controller.refresh_blank + controller.delay])


def test_peaks_do_not_depend_on_segment_order():
    harvester = Harvester()
    segments = []
    for vmems in (3.05, 2.85):
        state = initial_state(Harvester(start=Start(vmems=vmems, p2=vmems)))
        segments.append(np.column_stack([state, state]))
    for order in (segments, segments[::-1]):
        record = Record(seconds=1.0, settle=0.0)
        for states in order:
            observe(harvester, record, states, np.array([0.0, 1e-3]), trace=False)
        assert record.vmems_peak == pytest.approx(3.05)
        assert record.vmems_low == pytest.approx(2.85)


# MISSING OR GARBLED INPUT
@pytest.mark.parametrize("make", [
    lambda: Resonator(gap=-50e-6),
    lambda: Resonator(stop=50e-6),
    lambda: Resonator(mass=float("nan")),
    lambda: Drive(acceleration=-0.35),
    lambda: Drive(frequency="56"),
    lambda: Diode(slope=0.0),
    lambda: Doubler(reservoir=0.0),
    lambda: Controller(hysteresis=0.9),
    lambda: Controller(delay=-121e-6),
    lambda: Controller(draw=float("inf")),
    lambda: Controller(divider_ratio=None),
    lambda: Start(vmems=float("nan")),
])
def test_bad_parameters_fail(make):
    with pytest.raises(ValueError):
        make()


@pytest.mark.parametrize("seconds, settle", [(0.0, 0.0), (-1.0, 0.0), (1.0, 1.0), (float("nan"), 0.0)])
def test_bad_record_length_fails(seconds, settle):
    with pytest.raises(ValueError):
        run_record(Harvester(), seconds, settle)


@pytest.mark.parametrize("figures", [(None, 36.7), (39, float("nan")), (0, 36.7)])
def test_bench_comparison_needs_transistor_figures(figures):
    with pytest.raises(ValueError):
        compare_bench(*figures, 0.1, 0.2)


def test_bench_command_needs_its_figures():
    with pytest.raises(SystemExit) as stop:
        main(["bench", "--transistor-cycles", "39"])
    assert stop.value.code != 0


def test_sweep_table_round_trip(tmp_path):
    rows = [{"frequency_hz": 52.0, "acceleration": 0.3, "divider_ratio": 3.0, "rising_v": 2.4, "falling_v": 2.33,
             "cycles": 12, "net_power_nw": 41.5, "delivered_power_nw": 48.8, "vmems_peak_v": 2.45,
             "vmems_low_v": 2.2, "status": "ok"},
            {"frequency_hz": 52.0, "acceleration": 0.3, "divider_ratio": 3.15, "status": "failed: stopped"}]
    write_sweep(tmp_path / "sweep.csv", rows)
    read = read_sweep(tmp_path / "sweep.csv")
    assert read[0]["net_power_nw"] == 41.5 and read[0]["cycles"] == 12
    assert read[1]["status"].startswith("failed")


@pytest.mark.parametrize("text", [
    "",
    "frequency_hz,acceleration\n52,0.3\n",
    ",".join(SWEEP_COLUMNS) + "\n",
    ",".join(SWEEP_COLUMNS) + "\n52,0.3,3.0,2.4,2.33,12,41.5,48.8,2.45,2.2,maybe\n",
    ",".join(SWEEP_COLUMNS) + "\n52,0.3,3.0,2.4,2.33,12,forty,48.8,2.45,2.2,ok\n",
])
def test_garbled_sweep_table_fails(tmp_path, text):
    path = tmp_path / "sweep.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_sweep(path)


def test_missing_sweep_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_sweep(tmp_path / "absent.csv")


def test_plot_of_a_sweep_with_a_failed_record(tmp_path):
    from tools.plot_harvest import main as plot_main
    rows = [{"frequency_hz": 52.0, "acceleration": 0.3, "divider_ratio": ratio, "rising_v": 0.8 * ratio,
             "falling_v": 0.775 * ratio, "cycles": 10, "net_power_nw": power, "delivered_power_nw": power + 7.3,
             "vmems_peak_v": 0.8 * ratio, "vmems_low_v": 0.77 * ratio, "status": "ok"}
            for ratio, power in ((3.0, 30.0), (3.75, 40.0))]
    rows.append({"frequency_hz": 60.5, "acceleration": 0.3, "divider_ratio": 3.3, "status": "failed: stopped"})
    write_sweep(tmp_path / "sweep.csv", rows)
    assert plot_main([str(tmp_path / "sweep.csv"), str(tmp_path / "sweep.png")]) == 0
    assert (tmp_path / "sweep.png").read_bytes()[:4] == b"\x89PNG"
    with pytest.raises(FileNotFoundError):
        plot_main([str(tmp_path / "absent.csv"), str(tmp_path / "other.png")])
