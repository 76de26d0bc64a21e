import math

import pytest

from fixedleak.leakage.devices import Size, device_deck
from fixedleak.jobs import Job, run_job
from fixedleak.rawfile import read_raw
from fixedleak.leakage.tunnelling import bound_card, read_cards

BOLTZMANN_OVER_CHARGE = 8.617333e-5
SIZE = Size("nmos", 0.42, 0.15)
BOUND = 0.05
FALLBACK = 1e-14


def card_number(card, key):
    return float(card.parameters[key])


def bandgap(temperature):
    return 1.16 - 7.02e-4 * temperature ** 2 / (temperature + 1108.0)


def reverse_junction_current(card, area, perimeter, width, celsius, reverse, gmin):
    # BSIM4 4.5 with permod 1 and tempmod 0: the perimeter holds the gate edge, whose own current jswgs is 0 here
    nominal, temperature = card_number(card, "tnom") + 273.15, celsius + 273.15
    thermal, thermal_nominal = BOLTZMANN_OVER_CHARGE * temperature, BOLTZMANN_OVER_CHARGE * nominal
    exponent = (bandgap(nominal) / thermal_nominal - bandgap(temperature) / thermal
                + card_number(card, "xtis") * math.log(temperature / nominal))
    scale = math.exp(exponent / card_number(card, "njs"))
    saturation = (area * card_number(card, "jss") + (perimeter - width) * card_number(card, "jsws")) * scale
    return saturation * (1 - math.exp(-reverse / (card_number(card, "njs") * thermal))) + gmin * reverse


def test_a_reverse_biased_drain_draws_the_current_of_its_area_and_perimeter(kit, corner, tmp_path):
    deck = device_deck(kit, corner, "shipped", kit.model_lines(corner), (SIZE,))
    name = f"xoff_{SIZE.key}"
    path = kit.devices["sky130_fd_pr__nfet_01v8"].model_path.format(instance=name)
    deck = deck.replace("\n.control", f"\n.save @{path}[ibd] @{path}[ibs]\n.control", 1)
    job = Job("junction", tmp_path / "junction", deck)
    run_job(job)
    line = next(line for line in deck.splitlines() if line.startswith(name))
    geometry = dict(word.split("=") for word in line.split() if "=" in word)
    area, perimeter = float(geometry["ad"]) * kit.scale ** 2, float(geometry["pd"]) * kit.scale
    assert (area, perimeter) == pytest.approx((0.42 * 0.26e-12, 2 * (0.42 + 0.26) * 1e-6), rel=1e-9, abs=0)
    binding = kit.resolve(kit.model_binding)
    card = bound_card(read_cards(binding, kit.devices), "sky130_fd_pr__nfet_01v8", SIZE.width, SIZE.length, kit.scale,
                      binding)
    assert "jswgs" not in card.parameters and card_number(card, "permod") == 1 and card_number(card, "dwc") == 0
    plot = next(plot for plot in read_raw(job.raw) if plot.scalar("gmin_value") == 1e-18)
    assert plot.scalar(f"v(off_{SIZE.key}_d)") - plot.scalar(f"v(off_{SIZE.key}_b)") == pytest.approx(corner.voltage)
    simulated = -plot.scalar(f"i(@{path}[ibd])")
    expected = reverse_junction_current(card, area, perimeter, SIZE.width * kit.scale, corner.temperature,
                                        corner.voltage, 1e-18)
    assert simulated == pytest.approx(expected, rel=BOUND, abs=0)
    assert simulated < 0.1 * FALLBACK
