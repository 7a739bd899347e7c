import json

import numpy as np
import pytest

from model import jitter

PHASES = 16
FIRST = np.arange(PHASES) < PHASES // 2
FREQUENCY = np.logspace(3, 8, 21)
WHITE = 1e-22
FLICKER = 1e-17


# a device that conducts in one half of the cycle: white and flicker there, nothing in the other half
def half_cycle_device(first_half, flicker=FLICKER, white=WHITE):
    on = FIRST if first_half else ~FIRST
    density = np.where(on[:, None], white + flicker / FREQUENCY[None, :], 0.0)
    return density, np.where(on, white, 0.0)


def stack(*devices):
    return np.array([density for density, _ in devices]), np.array([white for _, white in devices])


def lobes(positive=1e12, negative=-1e12):
    return np.where(FIRST, positive, negative)


# device by device

def test_opposite_lobes_do_not_cancel():
    sensitivity = lobes()
    density, white = stack(half_cycle_device(True), half_cycle_device(False))
    spectrum, white_term, flicker_term = jitter.ring_phase_noise(FREQUENCY, sensitivity, density, white)

    # each device's dc term is (h / 2)^2 * S, and the two add in power
    assert white_term == pytest.approx(1e24 * WHITE, rel=1e-12)
    assert flicker_term == pytest.approx(2 * 1e24 * FLICKER / FREQUENCY / 4, rel=1e-9)
    expected = (1e24 * WHITE + 1e24 * FLICKER / FREQUENCY / 2) / (2 * (2 * np.pi * FREQUENCY) ** 2)
    assert spectrum == pytest.approx(expected, rel=1e-9)

    # the same densities taken as one source cancel, which the device-by-device sum must not do
    _, _, merged = jitter.ring_phase_noise(FREQUENCY, sensitivity, density.sum(axis=0)[None], white.sum(axis=0)[None])
    assert np.max(np.abs(merged)) < 1e-9 * flicker_term[0]


def test_one_device_gives_the_single_source_answer():
    phase = np.arange(PHASES) / PHASES
    sensitivity = 1e12 * (0.3 + np.cos(2 * np.pi * phase))
    shape = (1 + 0.5 * np.cos(2 * np.pi * phase)) ** 2
    density = shape[:, None] * (WHITE + FLICKER / FREQUENCY[None, :])
    white = shape * WHITE
    spectrum, white_term, flicker_term = jitter.ring_phase_noise(FREQUENCY, sensitivity, density[None], white[None])

    # the mean of (0.3 + cos) * (1 + 0.5 cos) over the cycle is 0.3 + 0.25
    assert flicker_term == pytest.approx(1e24 * 0.55 ** 2 * FLICKER / FREQUENCY, rel=1e-9)
    rms = np.mean(sensitivity ** 2 * white)
    assert white_term == pytest.approx(rms, rel=1e-12)
    assert spectrum == pytest.approx((rms + flicker_term) / (2 * (2 * np.pi * FREQUENCY) ** 2), rel=1e-12)


def test_unequal_devices_in_either_order():
    sensitivity = lobes(2e12, -1e12)
    strong = half_cycle_device(True, flicker=4 * FLICKER)
    weak = half_cycle_device(False, flicker=FLICKER)
    expected = (1e24 * 4 * FLICKER + 0.25e24 * FLICKER) / FREQUENCY
    for devices in ((strong, weak), (weak, strong)):
        _, white_term, flicker_term = jitter.ring_phase_noise(FREQUENCY, sensitivity, *stack(*devices))
        assert flicker_term == pytest.approx(expected, rel=1e-9)
        assert white_term == pytest.approx(0.5 * 4e24 * WHITE + 0.5 * 1e24 * WHITE, rel=1e-12)

    # each device keeps its own row
    spectrum, _, flicker_term = jitter.device_phase_noise(FREQUENCY, sensitivity, *stack(weak, strong))
    assert flicker_term[0] == pytest.approx(0.25e24 * FLICKER / FREQUENCY, rel=1e-9)
    assert flicker_term[1] == pytest.approx(4e24 * FLICKER / FREQUENCY, rel=1e-9)

    # with the lobes swapped the strong device sits where h is small
    swapped = (half_cycle_device(False, flicker=4 * FLICKER), half_cycle_device(True, flicker=FLICKER))
    _, _, flicker_term = jitter.ring_phase_noise(FREQUENCY, sensitivity, *stack(*swapped))
    assert flicker_term == pytest.approx((0.25e24 * 4 * FLICKER + 1e24 * FLICKER) / FREQUENCY, rel=1e-9)


def test_white_level_leaves_no_flicker_term():
    sensitivity = lobes(2e12, -1e12)
    density, white = stack(half_cycle_device(True, flicker=0.0), half_cycle_device(False, flicker=0.0))
    spectrum, white_term, flicker_term = jitter.ring_phase_noise(FREQUENCY, sensitivity, density, white)
    assert np.max(np.abs(flicker_term)) < 1e-12 * white_term
    assert spectrum == pytest.approx(white_term / (2 * (2 * np.pi * FREQUENCY) ** 2), rel=1e-12)


@pytest.mark.parametrize("change", [
    lambda density, white: (density[0], white[0]),
    lambda density, white: (density[:, :-1], white[:, :-1]),
    lambda density, white: (density, white[:1]),
    lambda density, white: (density[..., :-1], white),
    lambda density, white: (np.where(density > 0, -density, 0.0), white),
    lambda density, white: (np.where(density > 0, np.nan, 0.0), white),
    lambda density, white: (density[:0], white[:0]),
])
def test_bad_device_densities_fail(change):
    density, white = stack(half_cycle_device(True), half_cycle_device(False))
    with pytest.raises(jitter.InputError):
        jitter.ring_phase_noise(FREQUENCY, lobes(), *change(density, white))


# device vectors of a noise run

NMOS = "onoise.m.xvco.xmn1.msky130_fd_pr__nfet_01v8"
PMOS = "onoise.m.xvco.xmp1.msky130_fd_pr__pfet_01v8"
RESISTOR = "onoise_r.xvco.xrb.rbody"
TOP = "onoise_rreset"
VECTORS = [NMOS, PMOS, RESISTOR, TOP]


def test_device_totals_of_both_namings():
    names = ["frequency", "inoise_spectrum", NMOS, f"{NMOS}.1overf", f"{NMOS}.id", PMOS, f"{PMOS}.1overf",
             RESISTOR, f"{RESISTOR}_1overf", f"{RESISTOR}_thermal", TOP, f"{TOP}_thermal", "onoise_spectrum"]
    assert jitter.device_totals(names) == VECTORS
    table = {name: np.ones(2) for name in names}
    assert jitter.device_part(table, RESISTOR, "thermal") is table[f"{RESISTOR}_thermal"]
    assert jitter.device_part(table, NMOS, "1overf") is table[f"{NMOS}.1overf"]
    assert jitter.device_part(table, PMOS, "id") is None
    assert [jitter.device_name(name[len("onoise."):]) for name in VECTORS] == \
        ["xvco.xmn1", "xvco.xmp1", "xvco.xrb.rbody", "rreset"]


def write_run(path, columns, values, names=None):
    names = names or list(columns)
    rows = [" ".join(f"{value:.8e}" for value in row) for row in np.column_stack(values)]
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(rows) + "\n")


def ring_run(path, scale=None, names=None):
    amplitude = {NMOS: 3e-12, PMOS: 4e-12, RESISTOR: 1e-13, TOP: 0.0}
    if scale:
        amplitude[scale[0]] *= scale[1]
    frequency = np.array([1e3, 1e5, 1e8])
    shape = np.array([10.0, 2.0, 1.0])
    total = np.sqrt(sum((value * shape) ** 2 for value in (3e-12, 4e-12, 1e-13)))
    columns = ["frequency", "onoise_spectrum", *VECTORS]
    values = [frequency, total, *(amplitude[name] * shape for name in VECTORS)]
    write_run(path, columns, values, names)


def test_contributions_read_in_the_listed_order(tmp_path):
    path = tmp_path / "ring_noise_0_0.txt"
    ring_run(path)
    frequency, density = jitter.read_contributions(path, VECTORS)
    assert frequency == pytest.approx([1e3, 1e5, 1e8])
    assert density[:, 0] == pytest.approx([9e-22, 16e-22, 1e-24, 0.0], rel=1e-6)
    assert density[1] == pytest.approx(16e-24 * np.array([100.0, 4.0, 1.0]), rel=1e-6)


@pytest.mark.parametrize("damage", [
    "missing_device", "extra_device", "swapped_columns", "garbled", "short_sum", "double_counted",
    "negative", "no_total", "no_file",
])
def test_damaged_contributions_fail(tmp_path, damage):
    path = tmp_path / "ring_noise_0_0.txt"
    vectors = VECTORS
    if damage == "missing_device":
        ring_run(path)
        text = path.read_text().split("\n")
        path.write_text("\n".join(" ".join(line.split()[:-1]) for line in text if line) + "\n")
    elif damage == "extra_device":
        ring_run(path)
        vectors = VECTORS[:-1]
    elif damage == "swapped_columns":
        ring_run(path, names=["frequency", "onoise_spectrum", PMOS, NMOS, RESISTOR, TOP])
    elif damage == "garbled":
        ring_run(path)
        path.write_text(path.read_text().replace("3.00000000e-11", "3.0000000Oe-11", 1))
    elif damage == "short_sum":
        ring_run(path, scale=(PMOS, 0.5))
    elif damage == "double_counted":
        ring_run(path, scale=(NMOS, np.sqrt(2)))
    elif damage == "negative":
        ring_run(path)
        path.write_text(path.read_text().replace(" 1.00000000e-13", " -1.00000000e-13", 1))
    elif damage == "no_total":
        ring_run(path, names=["frequency", "inoise_spectrum", *VECTORS])
    if damage != "no_file":
        assert path.exists()
    with pytest.raises(jitter.InputError):
        jitter.read_contributions(path, vectors)


def test_devices_command_lists_the_totals(tmp_path, capsys):
    names = ["frequency", "frequency", "inoise_spectrum", NMOS, f"{NMOS}.1overf", PMOS, RESISTOR,
             f"{RESISTOR}_thermal", TOP, "onoise_spectrum"]
    columns = {NMOS: 3e-12, f"{NMOS}.1overf": 2e-12, PMOS: 4e-12, RESISTOR: 0.0, f"{RESISTOR}_thermal": 0.0, TOP: 0.0}
    values = [np.array([1e6, 2e6]), np.array([1e6, 2e6]), np.full(2, 1e-9),
              *(np.full(2, columns[name]) for name in names[3:-1]), np.full(2, 5e-12)]
    write_run(tmp_path / "noise_names.txt", names, values)
    assert jitter.main(["devices", str(tmp_path), "noise_names.txt"]) == 0
    output = capsys.readouterr().out
    assert "device_count = 4" in output
    assert output.split("\n")[1].split()[1:] == VECTORS
    assert jitter.read_devices(tmp_path) == VECTORS


def test_devices_command_refuses_a_run_that_does_not_add_up(tmp_path, capsys):
    names = ["frequency", "inoise_spectrum", NMOS, PMOS, "onoise_spectrum"]
    write_run(tmp_path / "noise_names.txt", names, [np.array([1e6, 2e6]), *(np.full(2, v) for v in (1e-9, 3e-12, 3e-12, 5e-12))])
    assert jitter.main(["devices", str(tmp_path), "noise_names.txt"]) == 1
    assert "do not add up" in capsys.readouterr().err
    assert not (tmp_path / "devices.json").exists()


@pytest.mark.parametrize("content", [None, "{}", '{"vectors": []}', '{"vectors": "onoise.m1"}',
                                     json.dumps({"vectors": [NMOS, f"{NMOS}.1overf"]}),
                                     json.dumps({"vectors": ["onoise_spectrum"]}), "not json"])
def test_bad_device_list_fails(tmp_path, content):
    if content is not None:
        (tmp_path / "devices.json").write_text(content)
    with pytest.raises(jitter.InputError):
        jitter.read_devices(tmp_path)


def test_bias_contributions_must_add_up():
    table = {"frequency": np.array([1e3, 1e6]), "onoise_spectrum": np.array([5.0, 1.0]),
             NMOS: np.array([3.0, 0.6]), f"{NMOS}.1overf": np.array([2.9, 0.1]), RESISTOR: np.array([4.0, 0.8])}
    found = jitter.device_contributions(table)
    assert found[RESISTOR[len("onoise."):]] == pytest.approx([16.0, 0.64])
    table[RESISTOR] = np.array([4.0, 0.4])
    with pytest.raises(jitter.InputError):
        jitter.device_contributions(table)
    del table["onoise_spectrum"]
    with pytest.raises(jitter.InputError):
        jitter.device_contributions(table)
