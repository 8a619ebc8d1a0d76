import fnmatch
import math

import numpy as np
import pytest

from punvo import loop_linear, noise, spice
from punvo.benches import noise as bench

F0 = 800e6
PERIOD = 1 / F0
LOOP = {"icp": 15e-6, "resistor": 7.5e3, "c1": 100e-12, "c2": 3.3e-12, "n": 16, "kv": 450e6,
        "f_reference": 50e6}


# JITTER INTEGRAL

def test_white_phase_noise_integrates_to_known_jitter():
    frequencies = np.logspace(3, 9, 31)
    level = 1e-12                                         # rad^2/Hz
    expected = math.sqrt(level * (25e6 - 10e3)) / (2 * math.pi * F0)
    result = noise.jitter_rms(frequencies, np.full(frequencies.size, level), F0)
    assert result == pytest.approx(expected, rel=1e-3)


def test_falling_spectrum_integrates_as_a_power_law():
    frequencies = np.logspace(3, 9, 13)
    density = 1e-6 / frequencies ** 2
    expected = math.sqrt(1e-6 * (1 / 10e3 - 1 / 25e6)) / (2 * math.pi * F0)
    assert noise.jitter_rms(frequencies, density, F0) == pytest.approx(expected, rel=2e-3)


def test_sweep_short_of_the_band_fails():
    frequencies = np.logspace(5, 9, 9)
    with pytest.raises(ValueError, match="cover"):
        noise.jitter_rms(frequencies, np.ones(9), F0)


@pytest.mark.parametrize("density", [[1.0, float("nan"), 1.0], [1.0, 0.0, 1.0]])
def test_missing_or_empty_density_fails(density):
    with pytest.raises(ValueError):
        noise.integrate([1e3, 1e6, 1e9], density)


# IMPULSE SENSITIVITY

def kicked_ring(kicks, sensitivity, charge, stop, step=PERIOD / 200):
    """Differential sine whose timing jumps by sensitivity(phase)*charge at each kick."""
    time = np.arange(0, stop, step)
    delay = np.zeros_like(time)
    for kick in kicks:
        # phase of the kick after the last rising edge, edges at n*PERIOD + delay
        phase = ((kick - delay[np.searchsorted(time, kick)]) / PERIOD) % 1.0
        delay[time > kick] += sensitivity(phase) * charge
    return time, np.sin(2 * np.pi * F0 * (time - delay))


def sensitivity_shape(phase):
    return 20e3 + 30e3 * np.sin(2 * np.pi * phase) - 10e3 * np.cos(4 * np.pi * phase)   # s/C


def test_kicks_recover_a_known_sinusoidal_sensitivity():
    kicks = [(20 + 8 * index + (index * 7 % 24) / 24) * PERIOD for index in range(24)]
    time, wave = kicked_ring(kicks, sensitivity_shape, 1e-15, (20 + 8 * 24 + 4) * PERIOD)
    shifts, phases = noise.kick_response(time, wave, kicks, 3, PERIOD)
    assert shifts == pytest.approx(sensitivity_shape(phases) * 1e-15, abs=1e-15)
    grid, fitted = noise.fourier_fit(phases, shifts / 1e-15, 3, 16)
    assert fitted == pytest.approx(sensitivity_shape(grid), rel=1e-3, abs=50)
    assert np.mean(fitted) == pytest.approx(20e3, rel=1e-3)


def test_late_and_early_kicks_keep_their_sign():
    kicks = [(20 + 8 * index + index / 8) * PERIOD for index in range(8)]
    time, wave = kicked_ring(kicks, lambda phase: -15e3 + 0 * phase, 1e-15, (20 + 8 * 8 + 4) * PERIOD)
    shifts, _ = noise.kick_response(time, wave, kicks, 3, PERIOD)
    assert shifts == pytest.approx(np.full(8, -15e-12), abs=2e-15)


def test_stopped_ring_fails():
    time = np.arange(0, 100 * PERIOD, PERIOD / 200)
    wave = np.sin(2 * np.pi * F0 * time)
    wave[time > 50 * PERIOD] = 0.3
    with pytest.raises(ValueError, match="not running"):
        noise.kick_response(time, wave, [30 * PERIOD, 40 * PERIOD], 3, PERIOD)


def test_too_few_samples_for_the_harmonics_fail():
    with pytest.raises(ValueError, match="cannot fit"):
        noise.fourier_fit([0.1, 0.2, 0.3], [1, 2, 3], 2)


# CYCLOSTATIONARY SOURCES

GRID = np.arange(16) / 16


def one_device(total, flicker, senses=("outp",)):
    return {sense: [{"m.x1": (np.full(3, total), np.full(3, flicker))} for _ in GRID] for sense in senses}


def test_white_source_adds_mean_square_sensitivity():
    sensitivity = 10e3 * np.sin(2 * np.pi * GRID) + 4e3
    rate = noise.device_timing_rate({"outp": sensitivity}, {"outp": 1}, one_device(1e-12, 0.0))
    assert rate == pytest.approx(np.full(3, np.mean(sensitivity ** 2) * 1e-24), rel=1e-9)


def test_flicker_of_a_zero_mean_sensitivity_is_zero():
    sensitivity = 10e3 * np.sin(2 * np.pi * GRID)
    rate = noise.device_timing_rate({"outp": sensitivity}, {"outp": 1}, one_device(1e-11, 1e-11))
    assert rate == pytest.approx(np.zeros(3), abs=1e-40)


def test_flicker_adds_coherently_through_the_mean_sensitivity():
    sensitivity = 10e3 * np.sin(2 * np.pi * GRID) + 3e3
    rate = noise.device_timing_rate({"outp": sensitivity}, {"outp": 1}, one_device(2e-11, 2e-11))
    assert rate == pytest.approx(np.full(3, (3e3) ** 2 * 4e-22), rel=1e-9)


def test_a_device_between_two_senses_drives_their_difference():
    output = np.full(16, 5e3)
    tail = np.full(16, 2e3)
    amplitudes = one_device(1e-11, 1e-11, ("outp", "tail"))
    rate = noise.device_timing_rate({"outp": output, "tail": tail}, {"outp": 1, "tail": -1}, amplitudes)
    assert rate == pytest.approx(np.full(3, (3e3) ** 2 * 1e-22), rel=1e-9)


def test_mismatched_phase_grids_fail():
    amplitudes = {"outp": [{"m.x1": (np.ones(3), np.zeros(3))}] * 8}
    with pytest.raises(ValueError, match="phases"):
        noise.device_timing_rate({"outp": np.ones(16)}, {"outp": 1}, amplitudes)


def test_device_amplitudes_take_the_flicker_part(tmp_path):
    path = tmp_path / "stage.data"
    write_table(path, table_rows())
    parts = noise.device_amplitudes(noise.read_table(path))
    total, flicker = parts["m.xpump.m1"]
    assert total == pytest.approx(np.full(3, 3e-12)) and flicker == pytest.approx(np.full(3, 2.4e-12))
    assert parts["r.xfilter.xr1.r"][1] == pytest.approx(np.zeros(3))


def test_gated_white_source_scales_with_duty():
    frequencies = np.logspace(3, 10, 36)
    density = np.full(frequencies.size, 1e-22)
    gated = noise.gated_density(frequencies, density, 0.01, 50e6)
    assert gated == pytest.approx(np.full(frequencies.size, 0.01e-22), rel=0.02)


def test_gated_slow_source_scales_with_duty_squared():
    frequencies = np.logspace(3, 10, 36)
    density = 1e-16 / frequencies ** 2
    gated = noise.gated_density(frequencies, density, 0.01, 50e6)
    assert gated[:10] == pytest.approx(1e-4 * density[:10], rel=0.01)


# CLOSED LOOP

def test_loop_transfers_meet_at_the_closed_loop_bandwidth():
    figures = loop_linear.figures(**{key: LOOP[key] for key in ("icp", "resistor", "c1", "c2", "n", "kv")},
                                  f_ref=LOOP["f_reference"])
    bandwidth = figures["bandwidth"]
    shape = noise.transfers([1e3, bandwidth, 1e9], LOOP)
    in_band = (2 * math.pi * LOOP["n"] / LOOP["icp"]) ** 2
    assert shape["current"][0] == pytest.approx(in_band, rel=1e-3)
    assert shape["current"][1] == pytest.approx(in_band / 2, rel=1e-3)
    assert shape["vco"][0] < 1e-4
    assert shape["vco"][2] == pytest.approx(1, rel=1e-3)
    assert shape["frequency"][2] == pytest.approx(1 / 1e9 ** 2, rel=1e-3)


def test_combine_sends_each_source_through_its_own_transfer():
    frequencies = np.array([1e4, 1e6, 1e8])
    ones = np.ones(3)
    result = noise.combine(frequencies, LOOP, F0, ring_rates={"ring": ones}, frequency_noise={"bias": ones},
                           vctrl_currents={"pump": ones})
    shape = noise.transfers(frequencies, LOOP)
    assert result["ring"] == pytest.approx((F0 / frequencies) ** 2 * shape["vco"])
    assert result["bias"] == pytest.approx(shape["frequency"])
    assert result["pump"] == pytest.approx(shape["current"])


@pytest.mark.parametrize("name,value", [("icp", 0.0), ("kv", float("nan"))])
def test_bad_loop_parameter_fails(name, value):
    with pytest.raises(ValueError):
        noise.combine([1e4, 1e6], dict(LOOP, **{name: value}), F0, frequency_noise={"bias": [1, 1]})


def test_missing_loop_parameter_fails():
    loop = dict(LOOP)
    del loop["c2"]
    with pytest.raises(KeyError):
        noise.combine([1e4, 1e6], loop, F0, frequency_noise={"bias": [1, 1]})


# NOISE TABLES

NAMES = ("frequency frequency inoise_spectrum onoise.m.xpump.m1 onoise.m.xpump.m1.1overf "
         "onoise.m.xpump.m1.id onoise.r.xfilter.xr1.r onoise.m.xvtoi.m2 onoise_spectrum")


def write_table(path, rows, names=NAMES):
    path.write_text(names + "\n" + "\n".join(" ".join(f"{value:.8e}" for value in row) for row in rows) + "\n")


def table_rows(pump=3e-12, resistor=4e-12, vtoi=0.0):
    total = math.sqrt(pump ** 2 + resistor ** 2 + vtoi ** 2)
    return [[f, f, 1.0, pump, pump * 0.8, pump * 0.6, resistor, vtoi, total] for f in (1e3, 1e6, 1e9)]


def test_device_groups_split_the_output_noise(tmp_path):
    path = tmp_path / "vctrl.data"
    write_table(path, table_rows())
    groups = noise.device_groups(noise.read_table(path), {"pump": ".xpump.", "resistor": ".xfilter.",
                                                          "vtoi": ".xvtoi."})
    assert groups["pump"] == pytest.approx(np.full(3, 9e-24))
    assert groups["resistor"] == pytest.approx(np.full(3, 16e-24))
    assert groups["vtoi"] == pytest.approx(np.zeros(3))


def test_contributions_that_miss_the_total_fail(tmp_path):
    path = tmp_path / "vctrl.data"
    rows = table_rows()
    for row in rows:
        row[-1] *= 2
    write_table(path, rows)
    with pytest.raises(ValueError, match="add up"):
        noise.device_groups(noise.read_table(path), {"pump": ".xpump."})


@pytest.mark.parametrize("text", ["", "frequency onoise_spectrum\n", "frequency onoise_spectrum\n1e3 x\n2e3 1\n",
                                  "1e3 1e-9\n1e4 1e-9\n1e5 1e-9\n",
                                  "frequency inoise_spectrum\n1e3 1\n1e4 1\n"])
def test_garbled_noise_output_fails(tmp_path, text):
    path = tmp_path / "garbled.data"
    path.write_text(text)
    with pytest.raises(ValueError):
        noise.read_table(path)


def test_missing_noise_output_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        noise.read_table(tmp_path / "absent.data")


# BENCH

TOP = """.subckt punvo_top ref_clk pd vctrl vdd vss
xbias pd nbias vdd vss punvo_bias
xreplica pd nbias vload line_1 vdd vss punvo_replica
xdac vload ring_vload line_1 vdd vss punvo_tail_dac
xvco vctrl nbias line_1 ring_vload ring_p ring_n vdd vss punvo_vco
xpump vctrl vdd vss punvo_pump
cwire_vload vload vss 10f
cwire_ring_vload ring_vload vss 5f
cwire_vctrl vctrl vss 30f
.ends punvo_top
"""

CELLS = """.subckt punvo_vco vctrl nbias load_1 vload outp outn vdd vss
xstage1 outn outp stage1_p stage1_n vctrl vload load_1 tailbias vdd vss punvo_vco_stage
.ends
.subckt punvo_vco_stage inp inn outp outn vctrl vload load_1 tailbias vdd vss
m1 outn inp tail vss nfet
+ w=1
.ends
"""


def test_ring_nodes_follow_the_netlists():
    nodes = bench.ring_nodes(CELLS, TOP)
    assert nodes["output"] == "xvco.stage1_p"
    assert nodes["tail"] == "xvco.xstage1.tail"
    assert nodes["tailbias"] == "xvco.tailbias"
    assert nodes["stage"]["inp"] == "ring_n" and nodes["stage"]["inn"] == "ring_p"
    # the ring's load gates in port order, with the nets the top level gives them
    assert nodes["loads"] == [("load_1", "line_1", 2), ("vload", "ring_vload", 3)]
    assert nodes["vload"] == "ring_vload"


def test_ring_block_leaves_the_loop_side_out_and_moves_the_load_gates():
    nodes = bench.ring_nodes(CELLS, TOP)
    block = bench.top_block(TOP, exclude=bench.LOOP_SIDE, held_ports=[index for _, _, index in nodes["loads"]])
    assert "xpump" not in block
    assert "xvco vctrl nbias line_1_ring ring_vload_ring ring_p ring_n vdd vss punvo_vco" in block
    assert "xdac vload ring_vload line_1 vdd vss punvo_tail_dac" in block
    assert "cwire_vload" in block and "cwire_ring_vload" in block
    holds, steps = bench.load_holds(nodes, bench.kick_schedule(PERIOD, 2))
    assert "vhold_load_1 line_1_ring 0 " in holds and "vhold_vload ring_vload_ring 0 " in holds
    assert "let level_vload = v(ring_vload)" in steps


def test_readout_nodes_are_numbers_for_the_rails_check():
    nodes = bench.ring_nodes(CELLS, TOP)
    patterns = spice.numbers((bench.BENCHES / "noise_bias.sp").read_text())
    outputs = [line.split()[1] for line in bench.readout(nodes, (-3.2e9, [-0.7e9, -2.4e9])).splitlines()]
    assert outputs == ["frequency_tail", "frequency_load_1", "frequency"]
    for node in outputs:
        assert any(fnmatch.fnmatchcase(node, pattern) for pattern in patterns), node
    for node in ("ring_vload", "xvco.tailbias", "line_1", "vmid"):
        assert not any(fnmatch.fnmatchcase(node, pattern) for pattern in patterns), node


def test_readout_weights_each_gate_by_its_own_sensitivity():
    nodes = bench.ring_nodes(CELLS, TOP)
    lines = bench.readout(nodes, (-3.2e9, [-0.7e9, -2.4e9])).splitlines()
    assert lines == ["efrequency_tail frequency_tail 0 xvco.tailbias 0 -3200",
                     "efrequency_load_1 frequency_load_1 frequency_tail line_1 0 -700",
                     "efrequency_vload frequency frequency_load_1 ring_vload 0 -2400"]
    with pytest.raises(ValueError):
        bench.readout(nodes, (-3.2e9, [-2.4e9]))


def test_controls_give_the_thermometer_legs():
    class Corner:
        vdd = 1.71
    text = bench.controls(Corner, 22, 0)
    assert "vleg22 leg22 0 1.71" in text and "vleg23 leg23 0 0" in text and "vleg1 leg1 0 1.71" in text
    assert "xbuffer_bias_fast bias_fast_set 0 0 vbench vbench bias_fast" in text
    assert "vbias_fast_set bias_fast_set 0 0" in text
    with pytest.raises(ValueError):
        bench.controls(Corner, 32, 0)


def test_loop_takes_the_corner_filter(monkeypatch):
    from punvo import model
    monkeypatch.setattr(model, "filter_values", lambda corner: (8.6e3, 104e-12, 3.5e-12))
    loop = bench.loop_parameters(None, 15e-6, 450e6)
    assert (loop["resistor"], loop["c1"], loop["c2"]) == (8.6e3, 104e-12, 3.5e-12)
    assert loop["icp"] == 15e-6 and loop["kv"] == 450e6 and loop["n"] == 16


def test_missing_ring_block_fails():
    with pytest.raises(ValueError, match="not found"):
        bench.ring_nodes(CELLS.replace("punvo_vco_stage", "punvo_other_stage", 1), TOP)
    with pytest.raises(ValueError, match="top level has no"):
        bench.top_block(TOP, names={"xbias", "xwindow"})


def test_unfilled_deck_field_fails(tmp_path, monkeypatch):
    (tmp_path / "deck.sp").write_text("* title\nv1 a 0 @LEVEL@\n@OTHER@\n")
    monkeypatch.setattr(bench, "BENCHES", tmp_path)
    with pytest.raises(ValueError, match="OTHER"):
        bench.fill("deck.sp", {"LEVEL": 1})


def synthetic_ring(schedule, output_shape, tail_shape, tail_step_hz, load_step_hz, tailbias_step, ports,
                   settle=0.0):
    """load_step_hz is a list, one frequency step for each load gate step of the schedule."""
    """Columns that analyse_isf reads: ring_p, ring_n, the stage ports and the tail. With settle
    (seconds) the tail bias and the frequency follow the step with that time constant."""
    step = PERIOD / 200
    time = np.arange(0, schedule["stop"], step)
    after = np.clip(time - schedule["tail_step"], 0, None)
    shape = (time > schedule["tail_step"]) * (1 - np.exp(-after / settle) if settle else 1.0)
    frequency = np.full(time.size, F0)
    frequency += tail_step_hz * shape
    for step_time, step_hz in zip(schedule["load_steps"], load_step_hz):
        frequency[time > step_time] += step_hz
    phase = np.concatenate(([0.0], np.cumsum(frequency[:-1] * step)))
    delay = np.zeros_like(time)
    charges = {"output": bench.OUTPUT_CHARGE, "tail": bench.TAIL_CHARGE}
    shapes = {"output": output_shape, "tail": tail_shape}
    for kick, where in zip(schedule["times"], schedule["where"]):
        index = np.searchsorted(time, kick)
        kick_phase = (phase[index] - delay[index] * F0) % 1.0
        delay[time > kick] += shapes[where](kick_phase) * charges[where]
    wave = np.sin(2 * np.pi * (phase - delay * F0))
    columns = [time, 0.9 + 0.2 * wave, 0.9 - 0.2 * wave]
    for port in ports:
        value = np.full(time.size, 0.5)
        if port == "tailbias":
            value += tailbias_step * shape
        columns.append(value)
    columns.append(np.full(time.size, 0.3))
    return np.column_stack(columns)


def small_shape(phase):
    return 0.25 * sensitivity_shape(phase)


def test_ring_transient_gives_known_sensitivities():
    nodes = bench.ring_nodes(CELLS, TOP)
    ports, _ = bench.sampled_nodes(nodes)
    schedule = bench.kick_schedule(PERIOD, 2)
    data = synthetic_ring(schedule, small_shape, lambda phase: 2e3 * np.cos(4 * np.pi * phase) - 1e3,
                          -4e6, [3e6, -1e6], 1.5e-3, ports)
    result = bench.analyse_isf(data, schedule, nodes, ports.index("tailbias"))
    output = result["sensitivity"]["output"]
    # the synthetic kick phase is read at the next sample, up to 1/200 of a cycle late
    assert output["per_charge"] == pytest.approx(small_shape(output["grid"]), abs=300)
    tail = result["sensitivity"]["tail"]
    assert np.mean(tail["per_charge"]) == pytest.approx(-1e3, rel=0.05)
    assert result["frequency"] == pytest.approx(F0, rel=1e-5)
    assert result["df_dv_tailbias"] == pytest.approx(-4e6 / 1.5e-3, rel=0.01)
    # each load gate's own step, and their sum for a move of every gate together
    assert result["df_dv_loads"] == pytest.approx([3e6 / bench.LOAD_STEP_VOLTAGE, -1e6 / bench.LOAD_STEP_VOLTAGE],
                                                  rel=0.01)
    assert result["df_dv_load"] == pytest.approx(2e6 / bench.LOAD_STEP_VOLTAGE, rel=0.01)
    assert result["bias"].shape == (bench.PHASES, len(ports) + 1)


def test_slowly_settling_tail_bias_gives_its_sensitivity():
    nodes = bench.ring_nodes(CELLS, TOP)
    ports, _ = bench.sampled_nodes(nodes)
    schedule = bench.kick_schedule(PERIOD, 2)
    # a filtered tail bias, still far from its final value at the end of the window
    data = synthetic_ring(schedule, small_shape, lambda phase: 0 * phase, -4e6, [3e6, -1e6], 1.5e-3, ports,
                          settle=30e-9)
    result = bench.analyse_isf(data, schedule, nodes, ports.index("tailbias"))
    assert result["df_dv_tailbias"] == pytest.approx(-4e6 / 1.5e-3, rel=0.02)


def test_ring_transient_with_a_still_tail_bias_fails():
    nodes = bench.ring_nodes(CELLS, TOP)
    ports, _ = bench.sampled_nodes(nodes)
    schedule = bench.kick_schedule(PERIOD, 2)
    data = synthetic_ring(schedule, small_shape, lambda phase: 0 * phase, -4e6, [3e6, -1e6], 0.0, ports)
    with pytest.raises(ValueError, match="did not move"):
        bench.analyse_isf(data, schedule, nodes, ports.index("tailbias"))


def test_kicks_that_miss_part_of_the_cycle_fail():
    nodes = bench.ring_nodes(CELLS, TOP)
    ports, _ = bench.sampled_nodes(nodes)
    schedule = bench.kick_schedule(PERIOD, 2)
    data = synthetic_ring(schedule, sensitivity_shape, small_shape, -4e6, [3e6, -1e6], 1.5e-3, ports)
    with pytest.raises(ValueError, match="unsampled"):
        bench.analyse_isf(data, schedule, nodes, ports.index("tailbias"))


# PRINTED FIGURES

def test_every_printed_figure_from_known_inputs():
    frequencies = np.logspace(3, 9, 31)
    levels = {"ring": 1e-13, "bias": 4e-13, "vload": 2e-13, "vload_filter": 0.5e-13, "tailbias_filter": 0.7e-13,
              "segment_1": 0.2e-13, "segment_2": 0.3e-13, "pump": 3e-14, "vtoi": 1e-15, "resistor": 5e-14}
    densities = {name: np.full(31, level) for name, level in levels.items()}
    densities["bias_filter"] = np.full(31, 1e-13)      # a part of the bias line, not added again
    grid = np.arange(16) / 16
    ring = {"frequency": 801e6, "df_dv_tailbias": -3.2e9, "df_dv_load": -2.4e9,
            "sensitivity": {"output": {"per_charge": np.full(16, 2e3)},
                            "tail": {"per_charge": 1e3 * np.sqrt(2) * np.sin(2 * np.pi * grid)}}}
    node_noise = {"tailbias": np.full(31, 1e-14), "nbias": np.full(31, 4e-14), "vload": np.full(31, 9e-14)}
    figures = bench.summarise(frequencies, densities, ring, node_noise,
                              {"band": 18, "pump_code": 2, "v_ctrl": 1.55}, LOOP)
    loop = loop_linear.figures(LOOP["icp"], LOOP["resistor"], LOOP["c1"], LOOP["c2"], LOOP["n"], LOOP["kv"],
                               LOOP["f_reference"])
    width = 25e6 - 10e3
    expected = {
        "band": 18, "pump_code": 2, "v_ctrl_v": 1.55, "kv_mhz_per_v": 450, "icp_ua": 15,
        "bandwidth_mhz": loop["bandwidth"] / 1e6, "phase_margin_deg": loop["phase_margin"],
        "ring_frequency_mhz": 801,
        "isf_output_rms_ps_per_fc": 2, "isf_output_mean_ps_per_fc": 2,
        "isf_tail_rms_ps_per_fc": 1, "isf_tail_mean_ps_per_fc": 0,
        "df_dv_tailbias_mhz_per_v": -3200, "df_dv_load_mhz_per_v": -2400,
        "tailbias_noise_nv_10khz": 100, "tailbias_noise_nv_1000khz": 100,
        "nbias_noise_nv_10khz": 200, "nbias_noise_nv_1000khz": 200,
        "vload_noise_nv_10khz": 300, "vload_noise_nv_1000khz": 300,
        "phase_noise_1mhz_dbc": 10 * math.log10(sum(levels.values()) / 2),
        "jitter_rms_ps": math.sqrt(sum(levels.values()) * width) / (2 * math.pi * F0) * 1e12,
    }
    for name, level in dict(levels, bias_filter=1e-13).items():
        expected[f"jitter_{name}_ps"] = math.sqrt(level * width) / (2 * math.pi * F0) * 1e12
    assert set(figures) == set(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-3, abs=1e-9), name


def test_a_missing_source_fails():
    frequencies = np.logspace(3, 9, 31)
    with pytest.raises(ValueError, match="no density"):
        bench.summarise(frequencies, {"ring": np.ones(31)}, {}, {}, {}, LOOP)


def source_levels():
    return {name: np.full(31, 1e-13) for name in bench.SOURCES + bench.PARTS}


def test_a_segment_line_moves_the_total():
    quiet = source_levels()
    loud = dict(quiet, segment_2=np.full(31, 8e-13))
    assert bench.sources_of(quiet) == list(bench.SOURCES)
    assert bench.sources_of(loud) == list(bench.SOURCES) + ["segment_2"]
    assert "bias_filter" not in bench.sources_of(loud)


def test_a_line_of_no_source_fails():
    with pytest.raises(ValueError, match="no line"):
        bench.sources_of(dict(source_levels(), segment_12=np.ones(31)))
    with pytest.raises(ValueError, match="no line"):
        bench.sources_of(dict(source_levels(), load=np.ones(31)))


@pytest.mark.parametrize("band,segments", [(0, []), (7, []), (8, [1]), (15, [1]), (16, [1, 2]), (23, [1, 2]),
                                           (24, [1, 2, 3]), (31, [1, 2, 3])])
def test_enabled_segments_follow_the_legs(band, segments):
    assert bench.enabled_segments(band, 3) == segments


def test_enabled_segments_of_a_wrong_band_fail():
    with pytest.raises(ValueError):
        bench.enabled_segments(32, 3)
    with pytest.raises(ValueError):
        bench.enabled_segments(-1, 3)


def test_body_roles():
    assert bench.body_role("xdac.xvload_r") == "vload_filter"
    assert bench.body_role("xdac.xtail_r") == "tailbias_filter"
    assert bench.body_role("xnbias_filter.xfilter_r1") == "bias_filter"
    assert bench.body_role("xdac.xload_1_body") == "vload_body"


def test_bias_filter_bodies_are_found_below_the_top():
    cells = CELLS + """.subckt punvo_bias pd nbias vdd vss
xfilter_r1 nbias middle vss sky130_fd_pr__res_xhigh_po w=0.35 l=150
xfilter_r2 middle nbias_filtered vss sky130_fd_pr__res_xhigh_po w=0.35 l=150
xother nbias vss vss sky130_fd_pr__res_high_po w=1 l=2
.ends
.subckt punvo_replica pd nbias vload line_1 vdd vss
.ends
.subckt punvo_tail_dac vload ring_vload load_1 vdd vss
xvload_r vload ring_vload vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
.ends
"""
    found = bench.bodiless_resistors(cells, TOP, bench.LOOP_SIDE)
    assert found == [("xbias.xfilter_r1", "nbias", "xbias.middle", "0.35", "150"),
                     ("xbias.xfilter_r2", "xbias.middle", "xbias.nbias_filtered", "0.35", "150"),
                     ("xdac.xvload_r", "vload", "ring_vload", "0.35", "40")]
    assert [bench.vload_side(path) for path, *_ in found] == [False, False, True]
    assert bench.vload_side("xdac.xload_2_hold_n1") and bench.vload_side("xdac.xsegment1_invp")
    assert not bench.vload_side("xdac.xtail_r") and not bench.vload_side("xdac.xleg12")


@pytest.mark.parametrize("up,dn", [(14e-6, 16e-6), (16e-6, 14e-6)])
def test_pump_current_is_the_mean_of_both_sides(up, dn):
    assert bench.pump_current({"icp_up_a": up, "icp_dn_a": dn}) == pytest.approx(15e-6)


def test_unmeasured_pump_current_fails():
    with pytest.raises(ValueError, match="not measured"):
        bench.pump_current({"icp_up_a": 1e-5})
    with pytest.raises(ValueError, match="not positive"):
        bench.pump_current({"icp_up_a": 1e-5, "icp_dn_a": 0.0})


def test_bias_run_splits_replica_from_bias_in_hz(tmp_path):
    names = "frequency frequency onoise.m.xreplica.xamp.m onoise.m.xdac.xmirror.m onoise.m.xbias.xmref.m onoise_spectrum"
    for index in range(2):
        rows = [[f, f, 2e-3, 3e-3, 4e-3, math.sqrt(4e-6 + 9e-6 + 16e-6)] for f in (1e3, 1e6, 1e9)]
        write_table(tmp_path / f"bias_{index}_frequency.data", rows, names)
    for name in ("tailbias", "vload", "nbias"):
        write_table(tmp_path / f"bias_{name}.data", [[f, f, 1.0, 1e-7] for f in (1e3, 1e6, 1e9)],
                    "frequency frequency inoise_spectrum onoise_spectrum")
    _, result, nodes = bench.bias_densities(tmp_path, 2)
    # MHz/rtHz read out, Hz^2/Hz returned
    assert result["vload"] == pytest.approx(np.full(3, 4e6))
    assert result["bias"] == pytest.approx(np.full(3, 25e6))
    assert nodes["nbias"] == pytest.approx(np.full(3, 1e-14))


def test_bias_run_with_a_missing_hold_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        bench.bias_densities(tmp_path, 1)


def test_bench_buffers_stay_out_of_the_bias_line(tmp_path):
    names = "frequency frequency onoise.m.xreplica.xamp.m onoise.m.xbuffer0.x0.m onoise.m.xbias.xmref.m onoise_spectrum"
    rows = [[f, f, 2e-3, 3e-3, 4e-3, math.sqrt(4e-6 + 9e-6 + 16e-6)] for f in (1e3, 1e6, 1e9)]
    write_table(tmp_path / "bias_0_frequency.data", rows, names)
    for name in ("tailbias", "vload", "nbias"):
        write_table(tmp_path / f"bias_{name}.data", [[f, f, 1.0, 1e-7] for f in (1e3, 1e6, 1e9)],
                    "frequency frequency inoise_spectrum onoise_spectrum")
    _, result, _ = bench.bias_densities(tmp_path, 1)
    assert result["bias"] == pytest.approx(np.full(3, 16e6))


def test_restored_resistor_bodies_count_in_the_bias_line_and_their_own(tmp_path):
    names = "frequency frequency onoise.m.xreplica.xamp.m onoise.rthermal_bias_filter_0 onoise.m.xbias.xmref.m onoise_spectrum"
    rows = [[f, f, 2e-3, 3e-3, 4e-3, math.sqrt(4e-6 + 9e-6 + 16e-6)] for f in (1e3, 1e6, 1e9)]
    write_table(tmp_path / "bias_0_frequency.data", rows, names)
    for name in ("tailbias", "vload", "nbias"):
        write_table(tmp_path / f"bias_{name}.data", [[f, f, 1.0, 1e-7] for f in (1e3, 1e6, 1e9)],
                    "frequency frequency inoise_spectrum onoise_spectrum")
    _, result, _ = bench.bias_densities(tmp_path, 1)
    assert result["bias"] == pytest.approx(np.full(3, 25e6))
    assert result["bias_filter"] == pytest.approx(np.full(3, 9e6))


def test_vload_line_takes_the_dac_devices_on_vload_and_the_lines(tmp_path):
    names = ("frequency frequency onoise.m.xreplica.xamp.m onoise.m.xdac.xload_1_hold_n1.m "
             "onoise.rthermal_vload_filter_3 onoise.rthermal_bias_filter_1 onoise.m.xdac.xmirror_diode.m "
             "onoise.rthermal_tailbias_filter_2 onoise_spectrum")
    parts = [1e-3, 2e-3, 3e-3, 4e-3, 5e-3, 6e-3]
    rows = [[f, f] + parts + [math.sqrt(sum(part ** 2 for part in parts))] for f in (1e3, 1e6, 1e9)]
    write_table(tmp_path / "bias_0_frequency.data", rows, names)
    for name in ("tailbias", "vload", "nbias"):
        write_table(tmp_path / f"bias_{name}.data", [[f, f, 1.0, 1e-7] for f in (1e3, 1e6, 1e9)],
                    "frequency frequency inoise_spectrum onoise_spectrum")
    _, result, _ = bench.bias_densities(tmp_path, 1)
    # each ring filter resistor is a line of its own, apart from vload and bias
    assert result["vload"] == pytest.approx(np.full(3, 1e6 + 4e6))
    assert result["vload_filter"] == pytest.approx(np.full(3, 9e6))
    assert result["tailbias_filter"] == pytest.approx(np.full(3, 36e6))
    assert result["bias"] == pytest.approx(np.full(3, 16e6 + 25e6))
    assert result["bias_filter"] == pytest.approx(np.full(3, 16e6))


def test_each_enabled_segment_resistor_is_a_line(tmp_path):
    names = ("frequency frequency onoise.m.xreplica.xamp.m onoise_r.xdac.xload_1_on.rbody "
             "onoise_r.xdac.xload_2_on.rbody onoise_r.xdac.xload_3_on.rbody onoise.m.xdac.xload_2_hold_n1.m "
             "onoise_spectrum")
    parts = [1e-3, 2e-3, 3e-3, 4e-3, 5e-3]
    rows = [[f, f] + parts + [math.sqrt(sum(part ** 2 for part in parts))] for f in (1e3, 1e6, 1e9)]
    write_table(tmp_path / "bias_0_frequency.data", rows, names)
    for name in ("tailbias", "vload", "nbias"):
        write_table(tmp_path / f"bias_{name}.data", [[f, f, 1.0, 1e-7] for f in (1e3, 1e6, 1e9)],
                    "frequency frequency inoise_spectrum onoise_spectrum")
    _, result, _ = bench.bias_densities(tmp_path, 1, [1, 2])
    assert result["segment_1"] == pytest.approx(np.full(3, 4e6))
    assert result["segment_2"] == pytest.approx(np.full(3, 9e6))
    assert "segment_3" not in result
    # a disabled line's resistor stays in the vload line
    assert result["vload"] == pytest.approx(np.full(3, 1e6 + 16e6 + 25e6))


def test_plot_writes_a_png(tmp_path):
    frequencies = np.logspace(3, 9, 31)
    noise.plot(tmp_path / "noise.png", frequencies, {"ring": np.full(31, 1e-12)}, "estimate")
    assert (tmp_path / "noise.png").read_bytes()[:4] == b"\x89PNG"


def test_trim_returns_the_new_control_voltage():
    assert bench.trimmed({"f_untrimmed_hz": 777e6, "v_ctrl_trimmed": 1.507}, 1.527) == pytest.approx(1.507)


@pytest.mark.parametrize("figures", [{"v_ctrl_trimmed": 1.5}, {"f_untrimmed_hz": 300e6, "v_ctrl_trimmed": 1.5},
                                     {"f_untrimmed_hz": 790e6, "v_ctrl_trimmed": 1.4}])
def test_missing_or_wild_trim_fails(figures):
    with pytest.raises(ValueError):
        bench.trimmed(figures, 1.527)


def test_noise_table_without_device_contributions_fails(tmp_path):
    path = tmp_path / "bare.data"
    write_table(path, [[f, f, 1e-9] for f in (1e3, 1e6, 1e9)], "frequency frequency onoise_spectrum")
    with pytest.raises(ValueError, match="no device contributions"):
        noise.device_groups(noise.read_table(path), {"pump": ".xpump."})
    with pytest.raises(ValueError, match="no device contributions"):
        noise.device_amplitudes(noise.read_table(path))
