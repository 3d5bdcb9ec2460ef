"""Production trim of ruddertune on its model, and the rows on the transistors at the model's codes.

The tank code is the one whose peak-gain frequency lies nearest 2.45 GHz at the
nominal bias code, on a model card fitted at 1.2 V and 27 C (the trim card).
The bias code is then the lowest whose gain at 2.45 GHz has 1 dB over the
specification's 15 dB on a card fitted at 1.08 V and 85 C (the hot card), where
the die's gain is lowest. The tank is scanned again on the trim card at that
bias code, because the bias current pulls the peaks by several MHz, and when
that moves the tank code the bias code is chosen again at the new one. Every card
is fitted on the corner's process, and the codes are held for every measurement
at the corner's own supply and temperature. The transistors are measured at
exactly those codes and never choose again; a card fitted at the corner's own
conditions gives the model's figures that the rows compare with them, and its
third-order term gives the model's IIP3 and P1dB.
"""

from __future__ import annotations

import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from . import corner, figures, fit, noise_parts, rf

TARGET_HZ = rf.CARRIER
GAIN_FLOOR_DB = 15.0 + 1.0
TANK_CODES = tuple(range(8))
BIAS_CODES = tuple(range(16))
NOMINAL_TANK = 4
NOMINAL_BIAS = 15
TRIM_VDD = 1.2
TRIM_TEMP = 27.0
HOT_VDD = 1.08
HOT_TEMP = 85.0
TANK_ROUNDS = 4

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
SCAN_SWEEP = "ac lin 721 1.6g 3.4g"


class TrimError(RuntimeError):
    """A simulation that failed, or a search that could not finish."""


@dataclass
class Trim:
    tank_code: int
    bias_code: int
    peaks_hz: dict[int, float]
    gains_db: dict[int, float]  # the hot card's, at tank_code
    choices: list[str] = field(default_factory=list)
    notes: list[str] = field(default_factory=list)

    @property
    def hot_gain_db(self) -> float:
        """The hot card's gain at 2.45 GHz at the codes handed over."""
        if self.bias_code not in self.gains_db:
            raise TrimError(f"the hot card was not scanned at bias code {self.bias_code}")
        return self.gains_db[self.bias_code]


@dataclass
class Evaluator:
    """One model card's scans: peak Hz at each tank code, and gain dB at 2.45 GHz at each bias code."""
    label: str
    peaks: Callable[[int], dict[int, float]]
    gains: Callable[[int], dict[int, float]]


# code choices

def nearest_peak(peaks_hz: dict[int, float], target_hz: float = TARGET_HZ) -> int:
    """Tank code whose peak lies nearest the target; the lower code wins a tie."""
    if not peaks_hz:
        raise TrimError("no tank code was evaluated")
    return min(peaks_hz, key=lambda code: (abs(peaks_hz[code] - target_hz), code))


def lowest_bias(gains_db: dict[int, float], floor_db: float = GAIN_FLOOR_DB) -> int | None:
    """Lowest bias code whose gain reaches the floor, or None."""
    passing = [code for code in sorted(gains_db) if gains_db[code] >= floor_db]
    return passing[0] if passing else None


def edge_note(tank_code: int) -> list[str]:
    if tank_code in (TANK_CODES[0], TANK_CODES[-1]):
        return [f"note: tank code {tank_code} is at the edge of the bank's range"]
    return []


def choose(trim_card: Evaluator, hot_card: Evaluator) -> Trim:
    """The whole procedure: the tank on the trim card, the bias on the hot card, until the pair holds."""
    peaks = trim_card.peaks(NOMINAL_BIAS)
    peaks_at = NOMINAL_BIAS
    tank = nearest_peak(peaks)
    choices = [f"tank code {tank} chosen on {trim_card.label} at bias code {NOMINAL_BIAS}"]

    def pick_bias(again: str) -> tuple[dict[int, float], int]:
        gains = hot_card.gains(tank)
        bias = lowest_bias(gains)
        if bias is None:
            return gains, BIAS_CODES[-1]
        choices.append(f"bias code {bias} chosen{again} on {hot_card.label} at tank code {tank}")
        return gains, bias

    # A new bias code pulls the peaks, and a new tank code changes the gain, so both are chosen
    # again until the tank code stays.
    notes = []
    for rescan in range(TANK_ROUNDS):
        gains, bias = pick_bias(" again" if rescan else "")
        if bias == peaks_at:
            break
        peaks = trim_card.peaks(bias)
        peaks_at = bias
        moved = nearest_peak(peaks)
        if moved == tank:
            break
        tank = moved
        choices.append(f"tank code {tank} chosen again on {trim_card.label} at bias code {bias}")
    else:
        gains, bias = pick_bias(" again")
        notes.append(f"note: the tank code still moved after {TANK_ROUNDS} rescans, so tank code {tank} is kept "
                     f"with the bias code chosen for it, though its peak was last scanned at bias code {peaks_at}")

    if lowest_bias(gains) is None:
        notes.append(f"note: no bias code reaches {GAIN_FLOOR_DB:g} dB on {hot_card.label}, keeping code {bias}")
    return Trim(tank, bias, peaks, gains, choices, notes + edge_note(tank))


# decks

def deck_body(name: str, tank_code: int, bias_code: int) -> str:
    """A bench deck without its title line, at the given codes."""
    text = (BENCHES / f"{name}.sp").read_text()
    pattern = re.compile(r"^\.param tank_code=\S+ bias_code=\S+$", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise TrimError(f"benches/{name}.sp: no single '.param tank_code=... bias_code=...' line")
    text = pattern.sub(f".param tank_code={tank_code} bias_code={bias_code}", text)
    return text.split("\n", 1)[1]


TEMP_LINE = re.compile(r"^\.temp\s+(\S+)$", re.MULTILINE)
VDD_LINE = re.compile(r"^\.param vdd=(\S+)$", re.MULTILINE)


def conditions(header: str) -> tuple[float, float]:
    """Supply and temperature of a header."""
    supplies, temps = VDD_LINE.findall(header), TEMP_LINE.findall(header)
    if len(supplies) != 1 or len(temps) != 1:
        raise TrimError("the corner header has no single .temp and .param vdd line")
    try:
        return float(supplies[0]), float(temps[0])
    except ValueError:
        raise TrimError(f"the corner header's supply {supplies[0]!r} or temperature {temps[0]!r} is not a number") \
            from None


def moved_header(header: str, vdd: float, temp: float) -> str:
    """The corner's header, on its process, moved to another supply and temperature."""
    conditions(header)
    header = TEMP_LINE.sub(f".temp {temp:g}", header)
    return VDD_LINE.sub(f".param vdd={vdd:g}", header)


def same_conditions(first: tuple[float, float], second: tuple[float, float]) -> bool:
    return all(math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-9) for a, b in zip(first, second))


class Simulator:
    """Runs decks in ngspice under a corner header, one run folder a deck.

    The netlist is the cells as signoff gives them (the transistors) or a model card.
    """

    def __init__(self, header: Path, netlist: Path, folder: Path):
        self.header = header
        self.netlist = netlist
        self.folder = folder
        self.runs = 0

    def run(self, name: str, body: str, header: Path | None = None, netlist: Path | None = None) -> Path:
        self.runs += 1
        folder = self.folder / f"{self.runs:02d}_{name}"
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "run.sp"
        deck.write_text(
            f"* ruddertune trim: {name}\n"
            f".include {header or self.header}\n"
            f".include {netlist or self.netlist}\n"
            f"{body}")
        log = folder / "run.log"
        try:
            returncode = corner.ngspice(deck, log)
        except FileNotFoundError:
            raise TrimError("ngspice is not installed") from None

        # An out-of-range code on the model aborts the analysis with a line of its own.
        text = log.read_text(errors="replace")
        errors = [line for line in text.splitlines()
                  if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "out of bounds" in line]
        if returncode != 0 or errors:
            raise TrimError(f"{deck}: ngspice failed ({errors[0] if errors else f'exit {returncode}'})")
        return folder

    def scan(self, name: str, header: Path, codes: tuple[int, ...], vary: str, tank_code: int,
             bias_code: int, card: Path | None = None) -> dict[int, rf.Plot]:
        """One ngspice session that sweeps one code over its values, on the transistors or a card."""
        body = deck_body("ac", tank_code, bias_code).split(".control", 1)[0]
        if card is not None:
            body = model_body(body)
        loop = " ".join(str(code) for code in codes)
        body += (
            ".control\n"
            f"foreach code {loop}\n"
            f"  alterparam {vary} = $code\n"
            "  reset\n"
            f"  {SCAN_SWEEP}\n"
            "  let vsrc = emf + 0*v(out)\n"
            "  set filetype=ascii\n"
            "  write scan_$code frequency v(out) vsrc\n"
            "end\n"
            ".endc\n"
            ".end\n")
        folder = self.run(name, body, header, card)
        return {code: rf.find_plot(rf.read_raw(folder / f"scan_{code}"), rf.AC_PLOT) for code in codes}

    def deck(self, name: str, tank_code: int, bias_code: int, card: Path | None = None) -> Path:
        body = deck_body(name, tank_code, bias_code)
        if card is not None:
            return self.run(f"model_{name}", model_body(body), netlist=card)
        return self.run(name, body)


def model_body(body: str) -> str:
    """A deck body on the model: the card stands in for the macro's top level."""
    top = ".include circuits/ruddertune.spice\n"
    if body.count(top) != 1:
        raise TrimError("the deck does not include the macro's top level exactly once")
    return body.replace(top, "")


def small_signal(sim: Simulator, tank: int, bias: int) -> tuple[dict[str, float], dict[str, Path]]:
    """Gain, peak, NF, S11 and mu at one pair of codes, with the run folders they came from."""
    runs = {name: sim.deck(name, tank, bias) for name in ("ac", "noise", "sparam", "stability")}
    ac = figures.ac(runs["ac"])
    return {
        "gain_db": ac["gain_db"],
        "fpeak_mhz": ac["fpeak_mhz"],
        "nf_db": figures.noise(runs["noise"])["nf_db"],
        "s11_db": figures.sparam(runs["sparam"])["s11_db"],
        "mu_min": figures.stability(runs["stability"])["mu_min"],
    }, runs


def measure(sim: Simulator, trim: Trim) -> dict[str, float]:
    """Every figure after trim, at the corner's own supply and temperature."""
    tank, bias = trim.tank_code, trim.bias_code
    chosen, runs = small_signal(sim, tank, bias)
    results: dict[str, float] = {"tank_code": tank, "bias_code": bias, "hot_gain_db": trim.hot_gain_db}
    results.update((name, chosen[name]) for name in ("gain_db", "nf_db", "s11_db", "mu_min"))
    results["fpeak_mhz"] = chosen["fpeak_mhz"]
    results["fpeak_error_mhz"] = abs(chosen["fpeak_mhz"] - TARGET_HZ / 1e6)
    results["rejection_db"] = figures.supply(sim.deck("supply", tank, bias))["rejection_db"]
    results["port_bias_shift_pct"] = bias_shift_pct(runs["ac"], [runs["sparam"], runs["stability"]])
    results["power_mw"] = figures.printed(sim.deck("power", tank, bias) / "run.log", "power_mw")
    results["tran_gain_db"] = figures.tran(sim.deck("tran", tank, bias))["gain_db"]

    # every bias code must hold match and noise, so both ends of the DAC are shown too
    for code in (BIAS_CODES[0], BIAS_CODES[-1]):
        figures_at = chosen if code == bias else small_signal(sim, tank, code)[0]
        results.update((f"{name}_b{code}", figures_at[name]) for name in ("gain_db", "nf_db", "s11_db", "mu_min"))
    return results


def noise_budget(sim: Simulator, trim: Trim) -> dict[str, float]:
    """Each block's share of F - 1 at the chosen codes, from every device's noise at OUT."""
    run = sim.deck("noise_parts", trim.tank_code, trim.bias_code)
    noise = rf.find_plot(rf.read_raw(run / "parts.raw", repeats=True), rf.NOISE_PLOT)
    gain = rf.find_plot(rf.read_raw(run / "noise_gain.raw"), rf.AC_PLOT)
    blocks = noise_parts.by_block(noise_parts.shares(noise, gain), sim.netlist.read_text())
    return {f"nf_part_{name}": share for name, share in blocks.items()}


def bias_shift_pct(reference: Path, runs: list[Path]) -> float:
    """Largest move of OUT's DC level or the supply current from the reference run, in percent."""
    shift = 0.0
    for name in ("vout_dc_v", "isup_ma"):
        base = figures.printed(reference / "run.log", name)
        if base == 0:
            raise TrimError(f"{reference / 'run.log'}: {name} is zero")
        for run in runs:
            shift = max(shift, abs(figures.printed(run / "run.log", name) / base - 1) * 100)
    return shift


def model_figures(sim: Simulator, card: Path, trim: Trim) -> dict[str, float]:
    """Gain and peak on the corner's own card at the chosen codes and at bias code 15, NF and supply power."""
    codes = (trim.bias_code, BIAS_CODES[-1])
    plots = sim.scan("model_check", sim.header, codes, "bias_code", trim.tank_code, trim.bias_code, card)
    chosen, top = plots[codes[0]], plots[codes[1]]
    return {
        "model_gain_db": rf.voltage_gain_db(chosen, source="vsrc"),
        "model_fpeak_mhz": rf.peak_frequency(chosen, source="vsrc") / 1e6,
        "model_gain_db_b15": rf.voltage_gain_db(top, source="vsrc"),
        "model_nf_db": figures.noise(sim.deck("noise", trim.tank_code, trim.bias_code, card))["nf_db"],
        "model_power_mw": figures.printed(sim.deck("power", trim.tank_code, trim.bias_code, card) / "run.log", "power_mw"),
    }


def compare(results: dict[str, float]) -> dict[str, float]:
    """The model's errors against the transistors at the same codes, supply and temperature."""
    return {
        "model_error_db": abs(results["model_gain_db"] - results["gain_db"]),
        "model_fpeak_error_mhz": abs(results["model_fpeak_mhz"] - results["fpeak_mhz"]),
        "model_b15_error_db": abs(results["model_gain_db_b15"] - results["gain_db_b15"]),
    }


SIDE_BY_SIDE = (
    ("voltage gain at 2.45 GHz", "dB", "model_gain_db", "gain_db"),
    ("peak-gain frequency", "MHz", "model_fpeak_mhz", "fpeak_mhz"),
    ("voltage gain at bias code 15", "dB", "model_gain_db_b15", "gain_db_b15"),
    ("noise figure at 2.45 GHz", "dB", "model_nf_db", "nf_db"),
    ("supply power", "mW", "model_power_mw", "power_mw"),
)


def side_by_side(results: dict[str, float]) -> str:
    lines = [f"codes: tank {results['tank_code']}, bias {results['bias_code']}",
             f"{'':32s}{'model':>10s}{'transistors':>14s}"]
    for label, unit, model, transistors in SIDE_BY_SIDE:
        lines.append(f"{label + ' (' + unit + ')':32s}{results[model]:10.2f}{results[transistors]:14.2f}")
    return "\n".join(lines)


# cards

CARD_CONDITIONS = (("trim", TRIM_VDD, TRIM_TEMP), ("hot", HOT_VDD, HOT_TEMP))


@dataclass
class FittedCard:
    name: str
    label: str
    header: Path
    path: Path
    card: fit.Card


def fit_cards(sim: Simulator, header: Path, folder: Path) -> dict[str, FittedCard]:
    """The corner's own card, and the trim and hot cards on its process.

    A card whose conditions are the corner's own is the corner's card, fitted once.
    """
    text = header.read_text()
    own = conditions(text)
    places = {"corner": (header, f"the corner card ({own[0]:g} V, {own[1]:g} C)")}
    for name, vdd, temp in CARD_CONDITIONS:
        if same_conditions(own, (vdd, temp)):
            places[name] = (header, f"the {name} card ({vdd:g} V, {temp:g} C, the corner's own)")
        else:
            moved = folder / f"{name}_header.spice"
            moved.write_text(moved_header(text, vdd, temp))
            places[name] = (moved, f"the {name} card ({vdd:g} V, {temp:g} C)")

    cards: dict[str, FittedCard] = {}
    fitted: dict[Path, FittedCard] = {}
    for name, (conditions_at, label) in places.items():
        if conditions_at in fitted:
            cards[name] = FittedCard(name, label, conditions_at, fitted[conditions_at].path, fitted[conditions_at].card)
            continue
        card = fit.fit(sim.run, conditions_at, BENCHES)
        path = folder / f"card_{name}.spice"
        path.write_text(card.text(f"{name} conditions"))
        for check, value in card.checks.items():
            print(f"fit check, {name} card: {check} {value:.3g}")
        cards[name] = fitted[conditions_at] = FittedCard(name, label, conditions_at, path, card)
    return cards


def evaluator(sim: Simulator, card: FittedCard) -> Evaluator:
    def peaks(bias_code: int) -> dict[int, float]:
        plots = sim.scan(f"tank_scan_{card.name}", card.header, TANK_CODES, "tank_code", NOMINAL_TANK, bias_code,
                         card.path)
        return {code: rf.peak_frequency(plot, source="vsrc") for code, plot in plots.items()}

    def gains(tank_code: int) -> dict[int, float]:
        plots = sim.scan(f"bias_scan_{card.name}", card.header, BIAS_CODES, "bias_code", tank_code, NOMINAL_BIAS,
                         card.path)
        return {code: rf.voltage_gain_db(plot, source="vsrc") for code, plot in plots.items()}

    return Evaluator(card.label, peaks, gains)


# linearity

def input_transfer(sim: Simulator, card: Path, tank_code: int, bias_code: int) -> float:
    """|V(C_in)| per volt of the source's EMF at 2.45 GHz, from an AC run of the card."""
    body = model_body(deck_body("ac", tank_code, bias_code).split(".control", 1)[0])
    body += (
        ".control\n"
        "ac lin 1 2.45g 2.45g\n"
        f"let vcin = v(rfin) - v({fit.MODEL_GATE})\n"
        "let vsrc = emf + 0*v(out)\n"
        "set filetype=ascii\n"
        "write transfer.raw frequency vcin vsrc\n"
        ".endc\n"
        ".end\n")
    plot = rf.find_plot(rf.read_raw(sim.run("model_transfer", body, netlist=card) / "transfer.raw"), rf.AC_PLOT)
    return abs(fit.at_carrier(plot, "vcin") / fit.at_carrier(plot, "vsrc"))


def linearity(sim: Simulator, corner_card: FittedCard, trim: Trim) -> tuple[dict[str, float], list[str]]:
    """The corner card's gm3 from the compression bench on the transistors, then IIP3 and P1dB on the card.

    IIP3 and P1dB follow from the card's equations (the head of fit.py), with the
    input transfer read from an AC run of the card; no large-signal run of the model.
    """
    levels = fit.compression_levels(sim.deck("compression", trim.tank_code, trim.bias_code))
    transfer = input_transfer(sim, corner_card.path, trim.tank_code, trim.bias_code)
    ratio = fit.cubic_ratio(levels, transfer)

    parameters = corner_card.card.parameters
    gm = fit.power_law(parameters["gm0"], parameters["gm_exp"], trim.bias_code)
    parameters["gm3"] = ratio * gm
    corner_card.path.write_text(corner_card.card.text("corner conditions, gm3 at the chosen codes"))

    (_, gain_low), (_, gain_high) = levels
    results = {"compression_db": 20 * math.log10(gain_high / gain_low), "model_gm3_per_gm": ratio}
    notes = []
    for name, label, value in (("iip3_dbm", "IIP3", fit.iip3_dbm(ratio, transfer)),
                               ("p1db_dbm", "1 dB compression point", fit.p1db_dbm(ratio, transfer))):
        if value is None:
            notes.append(f"note: the model has no {label}, since its gm3 / gm is {ratio:.4g} per V^2")
        else:
            results[name] = value
    return results, notes


def power_down(environ: dict[str, str]) -> str | None:
    """Why the trim refuses the PD level that signoff's --at sets, or None with PD low or unset."""
    value = environ.get("SIGNOFF_PD")
    if value is None:
        return None
    try:
        level = float(value)
    except ValueError:
        return f"PD level {value!r} (SIGNOFF_PD) is not a number"
    if level != 0:
        return (f"PD is high (SIGNOFF_PD is {value}), which turns the macro off, "
                "so there is nothing to trim. The trim runs with PD low only.")
    return None


def main(argv: list[str]) -> int:
    """Under signoff the corner comes from its environment; on its own, from --corner NAME."""
    # The decks set pd=0 after the header's own .param line, so PD high would pass unseen.
    refusal = power_down(os.environ)
    if refusal:
        print(f"trim: {refusal}", file=sys.stderr)
        return 2

    try:
        header, netlist, folder = corner.command_setup("trim", argv)
    except (KeyError, corner.CornerError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    sample = os.environ.get("SIGNOFF_SEED", "")

    try:
        sim = Simulator(header, netlist, folder)
        cards = fit_cards(sim, header, folder)

        trim = choose(evaluator(sim, cards["trim"]), evaluator(sim, cards["hot"]))
        for line in trim.choices + trim.notes:
            print(line)

        # the transistors at the model's codes, never a second choice
        results = measure(sim, trim)

        # The compression deck runs only on the nominal die, since the samples judge gain alone.
        if sample:
            print(f"compression deck skipped in mismatch sample {sample}, so iip3_dbm and p1db_dbm are the nominal die's")
        else:
            found, notes = linearity(sim, cards["corner"], trim)
            results.update(found)
            for note in notes:
                print(note)

        results.update(model_figures(sim, cards["corner"].path, trim))
        results.update(compare(results))
        results.update(noise_budget(sim, trim))
    except (TrimError, fit.FitError, ValueError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(side_by_side(results))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
