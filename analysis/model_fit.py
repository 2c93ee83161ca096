"""Parameters of the real-number column model from the model bench's block runs."""

import math
import re
import sys
from pathlib import Path

from analysis import waveform

BOLTZMANN = 1.380649e-23
CMIM_DENSITY = 1.5e-3  # F/m2, the kit's cap_cmim
NOISE_FIT_TOP = 2e5
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def read_figures(path, names):
    """The named "name = value" figures of a file; a missing, repeated or garbled one is an error."""
    figures = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"{path}:{number}: {name} is not a number: {word!r}") from None
        if math.isnan(value) or math.isinf(value):
            raise ValueError(f"{path}:{number}: {name} is {word}")
        if name in figures and figures[name] != value:
            raise ValueError(f"{path}:{number}: {name} given twice")
        figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    return figures


def noise_fit(frequency, density):
    """White level and flicker coefficient (V2/Hz, V2) of density**2 = white + flicker / f, by least
    squares on the relative error, from a density in V/sqrt(Hz)."""
    if len(frequency) != len(density) or len(frequency) < 5:
        raise ValueError("too few points in the noise density")
    if min(frequency) <= 0 or min(density) <= 0:
        raise ValueError("the noise density has a point at or below zero")

    # weighted normal equations in (white, flicker)
    sums = [[0.0, 0.0], [0.0, 0.0]]
    right = [0.0, 0.0]
    for f, value in zip(frequency, density):
        power = value ** 2
        basis = (1.0 / power, 1.0 / (f * power))
        for row in range(2):
            right[row] += basis[row]
            for column in range(2):
                sums[row][column] += basis[row] * basis[column]
    determinant = sums[0][0] * sums[1][1] - sums[0][1] * sums[1][0]
    if determinant == 0:
        raise ValueError("the noise density does not separate white and flicker")
    white = (right[0] * sums[1][1] - right[1] * sums[0][1]) / determinant
    flicker = (sums[0][0] * right[1] - sums[1][0] * right[0]) / determinant
    if white < 0 or flicker < 0:
        raise ValueError(f"the noise density fits a negative term (white {white:.3g}, flicker {flicker:.3g})")
    return white, flicker


def band_noise(white, flicker, low=1e3, high=1e6):
    """Root of the density integrated over the band, volts."""
    return math.sqrt(white * (high - low) + flicker * math.log(high / low))


def white_pole(white, flicker, total, low=1e3, high=1e6):
    """Pole (Hz) of a first-order white section whose variance, white pi pole / 2, is what the
    band's integral leaves beside the flicker term."""
    rest = total ** 2 - flicker * math.log(high / low)
    if rest <= 0 or white <= 0:
        raise ValueError(f"the flicker term alone exceeds the band's noise of {total:.4g} V")
    return 2 * rest / (math.pi * white)


def polynomial_fit(drop, output):
    """Gain and normalised terms (G, a2, a3) of output = c0 + G (drop + a2 drop^2 + a3 drop^3)."""
    if len(drop) != len(output) or len(drop) < 8:
        raise ValueError("too few points in the sweep")
    count = len(drop)
    scale = max(abs(value) for value in drop)
    if scale == 0:
        raise ValueError("the sweep does not move")
    powers = [[(value / scale) ** order for order in range(4)] for value in drop]
    matrix = [[sum(row[i] * row[j] for row in powers) for j in range(4)] for i in range(4)]
    vector = [sum(row[i] * y for row, y in zip(powers, output)) for i in range(4)]
    coefficients = solve(matrix, vector)
    gain = coefficients[1] / scale
    if gain == 0 or count < 8:
        raise ValueError("the sweep has no gain")
    return gain, coefficients[2] / scale ** 2 / gain, coefficients[3] / scale ** 3 / gain


def solve(matrix, vector):
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise ValueError("singular fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[i][size] / rows[i][i] for i in range(size)]


def load_segments(resistance, half_resistance):
    """Base, the six bit increments and the half step from the resistance of every code (half
    open) and of code 0 with the half step; also the worst share by which a code misses the sum."""
    if sorted(resistance) != list(range(64)):
        raise ValueError("the load run lacks codes")
    base = resistance[0]
    bits = [resistance[1 << bit] - base for bit in range(6)]
    if min(bits) <= 0:
        raise ValueError(f"a trim bit does not raise the load: {bits}")
    half = half_resistance - base
    worst = 0.0
    for code, value in resistance.items():
        composed = base + sum(bits[bit] for bit in range(6) if code >> bit & 1)
        worst = max(worst, abs(composed - value) / value)
    return base, bits, half, worst


def spice_number(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", word.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {word!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def sampling_capacitance(netlist, nodes=("inp", "inn")):
    """cap_cmim area on each of the comparator's sampled nodes in sample_sub, farads."""
    match = re.search(r"^\.subckt\s+sample_sub\b(.*?)^\.ends", netlist, re.S | re.M | re.I)
    if not match:
        raise ValueError("no sample_sub in the netlist")
    capacitance = {node: 0.0 for node in nodes}
    for line in match.group(1).splitlines():
        words = line.split()
        if len(words) < 4 or "cap_cmim" not in [word.lower() for word in words]:
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        area = spice_number(values["w"]) * spice_number(values["l"]) * int(spice_number(values.get("m", "1")))
        for node in words[1:3]:
            if node in capacitance:
                capacitance[node] += CMIM_DENSITY * area
    empty = [node for node, value in capacitance.items() if value == 0]
    if empty:
        raise ValueError(f"no sampling capacitor on {', '.join(empty)}")
    return capacitance


def sampled_noise(capacitance, celsius, attenuation, gain):
    """kT/C left on the sampled nodes when az opens, referred to the floating diffusion."""
    variance = sum(BOLTZMANN * (celsius + 273.15) / value for value in capacitance.values())
    return math.sqrt(variance) / attenuation / gain


def subcircuit(netlist, name):
    match = re.search(rf"^\.subckt\s+{name}\b(.*?)^\.ends", netlist, re.S | re.M | re.I)
    if not match:
        raise ValueError(f"no {name} in the netlist")
    return match.group(1)


def device_area(netlist, cell, device):
    """Gate area of one device of a cell, square microns, from its total width and length."""
    for line in subcircuit(netlist, cell).splitlines():
        words = line.split()
        if words and words[0].lower() == device.lower():
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if "w" not in values or "l" not in values:
                break
            return spice_number(values["w"]) * spice_number(values["l"]) * 1e12
    raise ValueError(f"no device {device} with w and l in {cell}")


def mismatch_coefficients(text):
    """Pelgrom coefficients of the kit's hv devices: (model, parameter) to its sigma at 1 um2,
    volts for delvto and a fraction for factuo."""
    coefficients = {}
    for match in re.finditer(r"^\.param\s+sg13g2_hv_(nmos|pmos)_(delvto|factuo)_mm\s*=\s*(\S+)", text, re.M):
        kind, parameter, value = match.groups()
        coefficients[(f"sg13_hv_{kind}", parameter)] = float(value)
    if len(coefficients) != 4:
        raise ValueError("the kit's mismatch file lacks the hv delvto and factuo coefficients")
    return coefficients


def read_sensitivities(path):
    """Rows of cell, device, parameter, change at the latch's inputs (volts) and step."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 5 or words[2] not in ("delvto", "factuo"):
            raise ValueError(f"{path}:{number}: garbled sensitivity {line!r}")
        change, step = float(words[3]), float(words[4])
        if math.isnan(change) or step <= 0:
            raise ValueError(f"{path}:{number}: change {words[3]}, step {words[4]}")
        rows.append((words[0], words[1], words[2], change, step))
    if not rows:
        raise ValueError(f"{path}: no sensitivities")
    return rows


def device_model(netlist, cell, device):
    for line in subcircuit(netlist, cell).splitlines():
        words = [word.lower() for word in line.split()]
        if words and words[0] == device.lower():
            for model in ("sg13_hv_nmos", "sg13_hv_pmos"):
                if model in words:
                    return model
    raise ValueError(f"no hv device {device} in {cell}")


def comparator_offset(rows, netlist, coefficients):
    """Sigma of the comparator's offset at the latch's inputs, volts.

    Each row moves one device of a matched pair by a step of its Vt (delvto, volts) or of its
    mobility (factuo, relative) and gives the change of the held level (preamplifiers) or of
    the threshold (latch) at the latch's inputs. The kit draws each device's delvto and factuo
    with a sigma of coefficient / sqrt(W L) (W L in um2, W over every finger), and the pair's
    other device, whose change is the same with the sign turned, is drawn apart, so

        sigma^2 = sum over rows of 2 (change / step * coefficient / sqrt(W L))^2

    Left out are the preamplifiers' loads, tails and capacitors, whose errors the autozero
    stores, and the latch's tail and output stage, which are common to both sides or act only
    after the decision."""
    variance, parts = 0.0, {}
    for cell, device, parameter, change, step in rows:
        model = device_model(netlist, cell, device)
        sigma = coefficients[(model, parameter)] / math.sqrt(device_area(netlist, cell, device))
        part = 2 * (change / step * sigma) ** 2
        variance += part
        parts[f"{cell}_{device}_{parameter}"] = math.sqrt(part)
    return math.sqrt(variance), parts


def log_interpolate(x, xs, ys):
    """ys at x, straight between points on log-log axes; x must lie within xs."""
    if not xs[0] <= x <= xs[-1]:
        raise ValueError(f"{x:.4g} Hz lies outside {xs[0]:.4g} to {xs[-1]:.4g} Hz")
    for i in range(len(xs) - 1):
        if x <= xs[i + 1]:
            share = math.log(x / xs[i]) / math.log(xs[i + 1] / xs[i])
            return ys[i] * (ys[i + 1] / ys[i]) ** share
    return ys[-1]


def comparator_noise(frequency, latch_density, input_density, chain_frequency, chain_response):
    """Rms noise (volts) of the comparator's own devices at the latch's inputs: the latch's
    density less the inputs' density through the preamplifiers' response, integrated over the
    frequencies given (trapezoids in power)."""
    if not len(frequency) == len(latch_density) == len(input_density) >= 5:
        raise ValueError("the latch's and the inputs' noise need the same five points or more")
    if min(chain_response) <= 0 or min(frequency) <= 0:
        raise ValueError("the preamplifiers' response has a point at or below zero")
    own = [latch ** 2 - (log_interpolate(f, chain_frequency, chain_response) * source) ** 2
           for f, latch, source in zip(frequency, latch_density, input_density)]
    variance = sum((frequency[i + 1] - frequency[i]) * (own[i] + own[i + 1]) / 2 for i in range(len(own) - 1))
    if variance <= 0:
        raise ValueError("the latch's noise is no larger than its inputs' noise through the preamplifiers")
    return math.sqrt(variance)


def coupling_capacitance(netlist, nodes=("outp", "outn")):
    """cap_cmim area on each output of preamp_oos, whose reset freezes kT/C there, farads."""
    capacitance = {node: 0.0 for node in nodes}
    for line in subcircuit(netlist, "preamp_oos").splitlines():
        words = line.split()
        if len(words) < 4 or "cap_cmim" not in [word.lower() for word in words]:
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        area = spice_number(values["w"]) * spice_number(values["l"]) * int(spice_number(values.get("m", "1")))
        for node in words[1:3]:
            if node in capacitance:
                capacitance[node] += CMIM_DENSITY * area
    empty = [node for node, value in capacitance.items() if value == 0]
    if empty:
        raise ValueError(f"no coupling capacitor on {', '.join(empty)}")
    return capacitance


def decision_noise(in_band, capacitance, celsius):
    """Rms noise at the latch's inputs in a decision: the second stage stores its inputs' noise
    when it releases and the latch sees it again, so the band's variance counts twice, beside
    the kT/C that the release freezes on the coupling capacitors."""
    frozen = sum(BOLTZMANN * (celsius + 273.15) / value for value in capacitance.values())
    return math.sqrt(2 * in_band ** 2 + frozen)


def temperature_coefficient(temperatures, gains, reference=27.0):
    """Least-squares slope of the gain against temperature, per kelvin of the gain at the
    reference temperature, which must be among the points."""
    if len(temperatures) != len(gains) or len(temperatures) < 2 or len(set(temperatures)) < 2:
        raise ValueError("the gain needs two temperatures or more")
    if reference not in temperatures:
        raise ValueError(f"no gain at {reference} C")
    mean_t = sum(temperatures) / len(temperatures)
    mean_g = sum(gains) / len(gains)
    slope = sum((t - mean_t) * (g - mean_g) for t, g in zip(temperatures, gains)) / sum(
        (t - mean_t) ** 2 for t in temperatures)
    return slope / gains[temperatures.index(reference)]


def derive(figures, ramp, frequency, density, netlist, comparator, sensitivities, coefficients):
    """Model parameters, and the checks printed beside them."""
    resistance = {code: figures[f"r_{code}"] for code in range(64)}
    base, bits, half, additive_error = load_segments(resistance, figures["r_half"])

    # the pair: short-circuit current of each side per volt on fd, and the share of fd that
    # reaches the source line, which splits the series value into its two devices
    if figures["i_cs"] <= 0 or figures["i_cg"] <= 0:
        raise ValueError(f"pair currents out of range: i_cs {figures['i_cs']}, i_cg {figures['i_cg']}")
    transconductance = (figures["i_cs"] + figures["i_cg"]) / 2
    share = figures["source_share"]
    if not 0 < share < 1:
        raise ValueError(f"source share out of range: {share}")
    gm_cs = transconductance / (1 - share)
    gm_cg = transconductance / share

    # output conductance beside the load, from the impedance of each side at the pair's code
    code = int(figures["pair_code"])
    g_out = 1 / figures["z_side"] - 1 / resistance[code]
    if g_out < 0:
        raise ValueError(f"output impedance {figures['z_side']:.4g} above the load's {resistance[code]:.4g}")
    composed = 2 * transconductance * figures["z_side"]

    gain, a2, a3 = polynomial_fit(ramp[0], ramp[1])
    # the density rises above the output pole, where the gain falls faster than the noise, so
    # white and flicker come from the lower band and the white section's pole is set to give
    # the band's integral of .noise
    lower = [(f, value) for f, value in zip(frequency, density) if f <= NOISE_FIT_TOP]
    white, flicker = noise_fit([f for f, _ in lower], [value for _, value in lower])
    pole = white_pole(white, flicker, figures["inoise_total"])
    capacitance = sampling_capacitance(netlist)
    ktc = sampled_noise(capacitance, figures["celsius"], figures["attenuation"], figures["gain_ac"])

    # the comparator, referred to its inputs through the gain to the latch and then to the
    # differential output ahead of sample_sub through the attenuation
    referral = figures["chain_gain"] * figures["attenuation"]
    if figures["chain_gain"] <= 1:
        raise ValueError(f"the preamplifiers' gain to the latch is {figures['chain_gain']}")
    in_band = comparator_noise(*comparator)
    latch_noise = decision_noise(in_band, coupling_capacitance(netlist), figures["celsius"])
    offset, offset_parts = comparator_offset(sensitivities, netlist, coefficients)

    temperatures = [-40.0, 27.0, 105.0]
    gains = [figures["gain_t_m40"], figures["gain_t_27"], figures["gain_t_105"]]
    gain_tc = temperature_coefficient(temperatures, gains)

    parameters = {
        "gm_cs": gm_cs, "gm_cg": gm_cg, "g_out": g_out, "rl_base": base,
        **{f"rl_bit{bit}": bits[bit] for bit in range(6)}, "rl_half": half,
        "nl_a2": a2, "nl_a3": a3,
        "noise_white": white, "noise_flicker": flicker, "noise_pole": pole, "ktc_v": ktc,
        "read_interval": figures["read_interval"],
        "attenuation": figures["attenuation"],
        "comp_offset_sigma": offset / referral, "comp_noise": latch_noise / referral,
        "gain_sigma": figures["gain_sigma"],
        "gain_tc": gain_tc, "temp_ref": figures["celsius"],
        "vb_cal": figures["vb_cal"], "rd_store": figures["rd_store"],
        "read_low": figures["read_low"], "read_high": figures["read_high"],
        "follower_gain": figures["follower_gain"], "clip_1x_v": figures["clip_1x_v"],
    }
    checks = {
        "load_additive_error_pct": 100 * additive_error,
        "pair_imbalance_pct": 100 * (figures["i_cs"] - figures["i_cg"]) / transconductance,
        "ac_composition_error_pct": 100 * (composed / figures["gain_ac"] - 1),
        "ramp_gain": gain,
        "noise_fit_band_uv": 1e6 * band_noise(white, flicker),
        "noise_spectrum_uv": 1e6 * figures["inoise_total"],
        "ktc_uv": 1e6 * ktc,
        "comp_offset_latch_mv": 1e3 * offset,
        **{f"offset_{name}_uv": 1e6 * value / referral for name, value in offset_parts.items()},
        "comp_noise_band_latch_uv": 1e6 * in_band,
        "comp_noise_latch_uv": 1e6 * latch_noise,
        "gain_tc_pct_per_k": 100 * gain_tc,
    }
    return parameters, checks


def read_density(path):
    vectors = waveform.read(path, ["density"])
    return vectors["scale"], vectors["density"]


def read_ramp(path, level):
    vectors = waveform.read(path, ["fd", "out"])
    drop = [level - value for value in vectors["fd"]]
    output = [-value for value in vectors["out"]]
    return drop, output


def main(figures_path, ramp_path, density_path, chain_path, latch_path, input_path, sensitivities_path,
         netlist_path, mismatch_path, out_path):
    names = [f"r_{code}" for code in range(64)] + [
        "r_half", "i_cs", "i_cg", "source_share", "z_side", "pair_code", "gain_ac", "attenuation",
        "inoise_total", "celsius", "follower_gain", "clip_1x_v", "ramp_level", "chain_gain",
        "gain_t_m40", "gain_t_27", "gain_t_105", "vb_cal", "rd_store", "read_low", "read_high",
        "read_interval", "gain_sigma"]
    figures = read_figures(figures_path, names)
    ramp = read_ramp(ramp_path, figures["ramp_level"])
    frequency, density = read_density(density_path)
    chain = waveform.read(chain_path, ["chain"])
    latch = waveform.read(latch_path, ["density"])
    source = waveform.read(input_path, ["density"])
    if latch["scale"] != source["scale"]:
        raise ValueError("the latch's and the inputs' noise were taken at different frequencies")
    comparator = (latch["scale"], latch["density"], source["density"], chain["scale"], chain["chain"])
    parameters, checks = derive(figures, ramp, frequency, density, Path(netlist_path).read_text(), comparator,
                                read_sensitivities(sensitivities_path),
                                mismatch_coefficients(Path(mismatch_path).read_text()))
    Path(out_path).write_text("".join(f"{name} {value:.9g}\n" for name, value in parameters.items()))
    for name, value in {**parameters, **checks}.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    if len(sys.argv) != 11:
        sys.exit("usage: python3 -m analysis.model_fit FIGURES RAMP DENSITY CHAIN LATCH_DENSITY INPUT_DENSITY "
                 "SENSITIVITIES NETLIST MISMATCH_LIB PARAMETERS")
    main(*sys.argv[1:])
