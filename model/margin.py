# weyrbl read-margin model

import math
import re
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.stats import norm

HEIGHTS = (16, 24, 32, 48, 64, 80, 96, 112, 128)
PRINTED_HEIGHTS = (16, 32, 64, 128)
DRAWN_HEIGHT = 16
WORD_BITS = 16

MACRO_ROWS = (5, 15)
MACRO_COLUMNS = 16

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class BlockResultError(ValueError):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise BlockResultError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def threshold_sigma(coefficient, width, length):
    """Threshold spread of one device, in the kit's form A / sqrt(W L) with W L in um2."""
    return coefficient / math.sqrt(width * length * 1e12)


def combined_sigma(sensitivity, device_sigma):
    """Spread of a figure from independent device thresholds: sqrt(sum (S_i sigma_i)^2)."""
    if set(sensitivity) != set(device_sigma):
        raise BlockResultError("sensitivities and device spreads name different devices")
    return math.sqrt(sum((sensitivity[name] * device_sigma[name]) ** 2 for name in sensitivity))


def noise_sigma(frequency, density, integration_time):
    """Input noise of an integrate-and-decide stage: sqrt(integral S(f) sinc^2(f T) df).

    The density comes from .noise with the latch frozen in its integration phase, since ngspice
    has no periodic noise analysis, so the result is an estimate.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise BlockResultError("noise density is not finite and positive")
    if not integration_time > 0:
        raise BlockResultError("integration time is not positive")
    weight = np.sinc(frequency * integration_time) ** 2
    return float(math.sqrt(np.trapezoid(density**2 * weight, frequency)))


def level_margin(level, window, offsets, reference_error):
    """Margin of one data level: the window less the worst systematic offset and the reference error.

    A positive offset means RBL must sit above VREFI to read 1, so it eats the margin of a 1
    and adds to that of a 0.
    """
    if level == 1:
        return window - max(offsets) - reference_error
    if level == 0:
        return window + min(offsets) - reference_error
    raise BlockResultError(f"no data level {level}")


def log10_failure(margin, sigma):
    """log10 of the Gaussian tail beyond the margin, per bit."""
    if not sigma > 0:
        raise BlockResultError("spread is not positive")
    return float(norm.logsf(margin / sigma) / math.log(10))


def log10_macro_failure(log10_bit, bits):
    """log10 of the chance that any of the bits fails, bits taken as independent."""
    bit = 10.0**log10_bit
    if bit < 1e-12:
        return log10_bit + math.log10(bits)
    if bit >= 1.0:
        return 0.0
    return math.log10(-math.expm1(bits * math.log1p(-bit)))


def agreement(model_levels, macro_levels):
    """Largest difference of RBL - VREFI at the sense instant, model against every read of the macro, in V."""
    if set(model_levels) != set(macro_levels) or not model_levels:
        raise BlockResultError("model and macro cover different reads")
    differences = []
    for key, model in model_levels.items():
        if not macro_levels[key]:
            raise BlockResultError(f"the macro has no read of {key}")
        differences.extend(abs(model - macro) for macro in macro_levels[key])
    if not np.all(np.isfinite(differences)):
        raise BlockResultError("a level of the model or the macro is not finite")
    return float(max(differences))


def macro_read(read):
    """One read of the macro: its row, data, edges, reference and the bitline of every column."""
    entry = {"row": int(read["row"]), "stored": int(read["stored"]), "unselected": int(read["unselected"]),
             "rbl": [float(value) for value in read["rbl"]]}
    names = ("row_at", "row_fall_at", "rwlb_at", "sense_at", "vref", "vrefi", "rwlb")
    for name in names:
        entry[name] = float(read[name])
    values = [entry[name] for name in names] + entry["rbl"]
    if not np.all(np.isfinite(values)):
        raise BlockResultError("a macro read holds a value that is not finite")
    if len(entry["rbl"]) != MACRO_COLUMNS:
        raise BlockResultError("a macro read misses a column")
    if not entry["row_at"] < entry["sense_at"]:
        raise BlockResultError("the macro senses before its row line rises")
    if not entry["row_at"] < entry["row_fall_at"]:
        raise BlockResultError("the macro's row line falls before it rises")
    return entry


@dataclass
class Blocks:
    corner: str
    vdd: float
    vref: float
    rbl_levels: np.ndarray
    read_current: dict
    leakage: dict
    cap_levels: np.ndarray
    cap_column: np.ndarray
    cap_foot: np.ndarray
    cap_selected: np.ndarray
    coupling_charge: float
    stack_delay: float
    stop_delay: float
    integration_time: float
    offset_nominal: float
    offset_sensitivity: dict
    offset_device_sigma: dict
    read_sensitivity: dict
    read_device_sigma: dict
    noise_frequency: np.ndarray
    noise_density: np.ndarray
    offset_systematic: dict
    macro: list

    @classmethod
    def from_dict(cls, data):
        try:
            blocks = cls(
                corner=str(data["corner"]), vdd=float(data["vdd"]), vref=float(data["vref"]),
                rbl_levels=np.array(data["rbl_levels"], dtype=float),
                read_current={int(key): np.array(value, dtype=float) for key, value in data["read_current"].items()},
                leakage={int(key): np.array(value, dtype=float) for key, value in data["leakage"].items()},
                cap_levels=np.array(data["cap_levels"], dtype=float),
                cap_column=np.array(data["cap_column"], dtype=float),
                cap_foot=np.array(data["cap_foot"], dtype=float),
                cap_selected=np.array(data["cap_selected"], dtype=float),
                coupling_charge=float(data["coupling_charge"]),
                stack_delay=float(data["stack_delay"]),
                stop_delay=float(data["stop_delay"]),
                integration_time=float(data["integration_time"]),
                offset_nominal=float(data["offset_nominal"]),
                offset_sensitivity={k: float(v) for k, v in data["offset_sensitivity"].items()},
                offset_device_sigma={k: float(v) for k, v in data["offset_device_sigma"].items()},
                read_sensitivity={k: float(v) for k, v in data["read_sensitivity"].items()},
                read_device_sigma={k: float(v) for k, v in data["read_device_sigma"].items()},
                noise_frequency=np.array(data["noise_frequency"], dtype=float),
                noise_density=np.array(data["noise_density"], dtype=float),
                offset_systematic={int(k): float(v) for k, v in data["offset_systematic"].items()},
                macro=[macro_read(read) for read in data["macro"]])
        except (KeyError, TypeError, ValueError) as error:
            raise BlockResultError(f"block results are incomplete or garbled: {error}") from None
        blocks.check()
        return blocks

    def check(self):
        arrays = [self.rbl_levels, self.cap_levels, self.cap_column, self.cap_foot, self.cap_selected,
                  *self.read_current.values(), *self.leakage.values()]
        if any(not np.all(np.isfinite(array)) for array in arrays):
            raise BlockResultError("block results hold a value that is not finite")
        if set(self.read_current) != {0, 1} or set(self.leakage) != {0, 1}:
            raise BlockResultError("bitcell currents miss a stored level")
        if any(len(table) != len(self.rbl_levels) for table in [*self.read_current.values(), *self.leakage.values()]):
            raise BlockResultError("bitcell currents and RBL levels differ in length")
        if np.any(np.diff(self.rbl_levels) <= 0) or np.any(np.diff(self.cap_levels) <= 0):
            raise BlockResultError("levels do not rise")
        if np.any(self.cap_column <= self.cap_foot) or np.any(self.cap_foot <= 0):
            raise BlockResultError("column capacitance is not above its foot")
        if len(self.cap_selected) != len(self.cap_levels) or np.any(self.cap_selected < 0):
            raise BlockResultError("the selected cell's capacitance is missing or negative")
        if set(self.offset_systematic) != {0, 1}:
            raise BlockResultError("systematic offset misses a data pattern of the other columns")
        levels = [value for read in self.macro for value in [read["vref"], read["vrefi"], *read["rbl"]]]
        if min(levels) < -0.1 or max(levels) > self.vdd + 0.3:
            raise BlockResultError("a macro level lies outside the supply, so a measure failed")
        reads = sorted((read["row"], read["stored"], read["unselected"]) for read in self.macro)
        if reads != sorted((row, stored, unselected) for row in MACRO_ROWS
                           for stored in (0, 1) for unselected in (0, 1)):
            raise BlockResultError("the macro read misses a row, a stored level or an unselected pattern")
        if not 0 <= self.stack_delay < min(min(read["sense_at"], read["row_fall_at"] + self.stop_delay)
                                           - read["row_at"] for read in self.macro):
            raise BlockResultError("the read stack does not turn on between the row edge and the end of the read")

    def cell_capacitance(self, level):
        """RBL capacitance that one cell adds, with its share of the line."""
        cell = (self.cap_column - self.cap_foot) / DRAWN_HEIGHT
        return float(np.interp(level, self.cap_levels, cell))

    def bitline_capacitance(self, level, height):
        """Foot, cells and line, and what the selected cell adds once its access device is on."""
        foot = float(np.interp(level, self.cap_levels, self.cap_foot))
        selected = float(np.interp(level, self.cap_levels, self.cap_selected))
        return foot + height * self.cell_capacitance(level) + selected

    def row_to_sense(self):
        """The macro's time from RWL crossing VDD/2 to the sense instant."""
        return float(np.mean([read["sense_at"] - read["row_at"] for read in self.macro]))

    def row_width(self):
        """The macro's RWL pulse, from its rising to its falling crossing of VDD/2."""
        return float(np.mean([read["row_fall_at"] - read["row_at"] for read in self.macro]))

    def sense_interval(self):
        """Time over which the read stack draws, from its turn-on to the sense instant or the row's fall.

        The stack turns on a stack delay after the macro's RWL edge and stops a stop delay after its
        falling edge. Where the row pulse ends before the sense instant, RBL holds its level from
        then on.
        """
        return min(self.row_to_sense(), self.row_width() + self.stop_delay) - self.stack_delay

    def reference_level(self, stored):
        """VREFI at the macro's sense instants of one data level.

        The sixteen latches of a word kick VREFI the same way, down on a read of 0 and up on a read
        of 1, so VREFI is taken for each level and not for the word's mix.
        """
        return float(np.mean([read["vrefi"] for read in self.macro if read["stored"] == stored]))

    def reference_error(self):
        """Largest departure of VREFI from its level over the macro's reads."""
        return float(max(abs(read["vrefi"] - self.reference_level(read["stored"])) for read in self.macro))

    def macro_levels(self):
        """RBL - VREFI of every column of the macro at the sense instant, by stored and unselected data."""
        levels = {(stored, unselected): [] for stored in (0, 1) for unselected in (0, 1)}
        for read in self.macro:
            levels[(read["stored"], read["unselected"])].extend(rbl - read["vrefi"] for rbl in read["rbl"])
        return levels


def bitline_at_sense(blocks, stored, unselected, height, current_scale=1.0):
    """RBL at the sense instant: C(V) dV/dt = -(I_cell(V) + (n - 1) I_leak(V)), from VDD and the edges' charge."""
    def current(level):
        selected = np.interp(level, blocks.rbl_levels, blocks.read_current[stored])
        others = np.interp(level, blocks.rbl_levels, blocks.leakage[unselected])
        return current_scale * selected + (height - 1) * others

    def slope(_, state):
        level = state[0]
        return [-current(level) / blocks.bitline_capacitance(level, height)]

    start = blocks.vdd + blocks.coupling_charge / blocks.bitline_capacitance(blocks.vdd, height)
    solution = solve_ivp(slope, (0.0, blocks.sense_interval()), [start], method="LSODA",
                         rtol=1e-8, atol=1e-9)
    if not solution.success:
        raise BlockResultError(f"bitline integration failed: {solution.message}")
    return float(solution.y[0, -1])


def evaluate(blocks):
    offset_sigma = combined_sigma(blocks.offset_sensitivity, blocks.offset_device_sigma)
    read_sigma = combined_sigma(blocks.read_sensitivity, blocks.read_device_sigma)
    noise = noise_sigma(blocks.noise_frequency, blocks.noise_density, blocks.integration_time)
    offsets = list(blocks.offset_systematic.values())
    reference = {stored: blocks.reference_level(stored) for stored in (0, 1)}
    reference_error = blocks.reference_error()

    # agreement at the drawn height, before any budget term
    model_levels = {(stored, unselected):
                    bitline_at_sense(blocks, stored, unselected, DRAWN_HEIGHT) - reference[stored]
                    for stored in (0, 1) for unselected in (0, 1)}
    macro_levels = blocks.macro_levels()
    difference = agreement(model_levels, macro_levels)

    heights = {}
    for height in HEIGHTS:
        levels = {}
        for stored in (0, 1):
            sign = 2 * stored - 1
            windows = [sign * (bitline_at_sense(blocks, stored, unselected, height) - reference[stored])
                       for unselected in (0, 1)]
            shifted = [sign * (bitline_at_sense(blocks, stored, unselected, height, 1 + read_sigma)
                               - reference[stored]) for unselected in (0, 1)]
            window = min(windows)
            swing_sigma = max(abs(a - b) for a, b in zip(windows, shifted))
            sigma = math.sqrt(offset_sigma**2 + noise**2 + swing_sigma**2)
            level = level_margin(stored, window, offsets, reference_error)
            levels[str(stored)] = {"window": window, "shift": abs(windows[0] - windows[1]),
                              "swing_sigma": swing_sigma, "sigma": sigma, "margin": level,
                              "log10_failure": log10_failure(level, sigma)}
        least = min(item["margin"] for item in levels.values())
        log10_bit = max(item["log10_failure"] for item in levels.values())
        heights[height] = {"levels": levels, "margin": least, "log10_failure_bit": log10_bit,
                           "log10_failure_macro": log10_macro_failure(log10_bit, height * WORD_BITS)}

    return {
        "corner": blocks.corner,
        "agreement": difference,
        "model_levels": {f"{s}{u}": value for (s, u), value in model_levels.items()},
        "macro_levels": {f"{s}{u}": values for (s, u), values in macro_levels.items()},
        "macro_window": {str(stored): min((2 * stored - 1) * value for unselected in (0, 1)
                                          for value in macro_levels[(stored, unselected)]) for stored in (0, 1)},
        "row_to_sense": blocks.row_to_sense(),
        "row_width": blocks.row_width(),
        "reference_level": {str(stored): value for stored, value in reference.items()},
        "bitline_capacitance": blocks.bitline_capacitance(blocks.vdd, DRAWN_HEIGHT),
        "cell_capacitance": blocks.cell_capacitance(blocks.vdd),
        "read_current": float(np.interp(blocks.vref, blocks.rbl_levels, blocks.read_current[0])),
        "read_sigma": read_sigma,
        "offset_sigma": offset_sigma,
        "offset_systematic": {str(key): value for key, value in blocks.offset_systematic.items()},
        "noise": noise,
        "reference_error": reference_error,
        "sense_interval": blocks.sense_interval(),
        "heights": {str(height): value for height, value in heights.items()},
    }


def macro_terms(result):
    """The terms that come from the macro's read, for the printout."""
    return [f"row edge to sense instant {1e9 * result['row_to_sense']:.3f} ns, RWL at VDD/2 to 20 ps before SAEG",
            f"row pulse {1e9 * result['row_width']:.3f} ns, RWL at VDD/2 rising to falling",
            f"VREFI at the sense instant {result['reference_level']['0']:.4f} V on a read of 0 and "
            f"{result['reference_level']['1']:.4f} V on a read of 1, error {1e3 * result['reference_error']:.2f} mV",
            f"RBL - VREFI of {sum(len(values) for values in result['macro_levels'].values())} column reads "
            "for the agreement"]


def figures(result):
    drawn = result["heights"][str(DRAWN_HEIGHT)]
    values = {
        "agreement_mv": 1e3 * result["agreement"],
        "window0_mv": 1e3 * drawn["levels"]["0"]["window"],
        "window1_mv": 1e3 * drawn["levels"]["1"]["window"],
        "macro_window0_mv": 1e3 * result["macro_window"]["0"],
        "macro_window1_mv": 1e3 * result["macro_window"]["1"],
        "row_to_sense_ns": 1e9 * result["row_to_sense"],
        "row_width_ns": 1e9 * result["row_width"],
        "shift_mv": 1e3 * max(level["shift"] for level in drawn["levels"].values()),
        "rbl_capacitance_ff": 1e15 * result["bitline_capacitance"],
        "cell_capacitance_ff": 1e15 * result["cell_capacitance"],
        "read_current_ua": 1e6 * result["read_current"],
        "read_sigma_pct": 100 * result["read_sigma"],
        "offset_sigma_mv": 1e3 * result["offset_sigma"],
        "offset_systematic_mv": 1e3 * max(abs(value) for value in result["offset_systematic"].values()),
        "noise_estimate_mv": 1e3 * result["noise"],
        "reference_error_mv": 1e3 * result["reference_error"],
    }
    for height in PRINTED_HEIGHTS:
        entry = result["heights"][str(height)]
        values[f"margin_mv_{height}"] = 1e3 * entry["margin"]
        values[f"log10_failure_bit_{height}"] = entry["log10_failure_bit"]
        values[f"log10_failure_macro_{height}"] = entry["log10_failure_macro"]
    return values
