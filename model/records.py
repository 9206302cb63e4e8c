"""The fitted model at each corner, its record decks and their ngspice runs."""

import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
RECORDS = ROOT / "build/records"
MODEL_RUNS = RECORDS / "model/spec/model"
FIT_COMMAND = (
    "signoff sim signoff/risefalltia.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot "
    "-j 2 --out build/records/model"
)
PARALLEL_RUNS = 2

# the channel and its estimated wiring, which the model's decks replace together
CIRCUIT_INCLUDE = ".include circuit/risefalltia.spice\n.include bench/wiring.inc"
CHANNEL_INCLUDE = ".include bench/channel.inc"
CIRCUIT_MARK = "* channel netlist"


class RecordError(RuntimeError):
    """A model record could not be made."""


@dataclass
class CornerModel:
    corner: str
    vdd: float
    temperature: float
    card: Path
    compiled: Path


def shown(path):
    """A path as the project root sees it, where it lies inside."""
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def _setting(text, pattern, what, source):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise RecordError(f"{source} holds {len(found)} {what} lines where one was expected")
    return float(found[0])


def corner_model(corner):
    """The fitted card, the compiled model and the supply and temperature of one corner.

    The model bench must have finished at the corner, because it writes the card and the
    compiled model before its own AC run, which can still fail.
    """
    folder = MODEL_RUNS / corner / "model"
    log = MODEL_RUNS / corner / "command.log"
    if not log.is_file():
        raise RecordError(f"no fitted model at {corner}: {shown(log)} is missing; it comes from {FIT_COMMAND}")
    lines = log.read_text(errors="replace").strip().splitlines()
    finished = any(line.startswith("bw_error_100k_pct = ") for line in lines)
    failed = [line.strip() for line in lines if "failed" in line]
    if failed or not finished:
        reason = failed[0] if failed else "it printed no bandwidth error"
        raise RecordError(f"no fitted model at {corner}: the model bench says {reason}; see {shown(log)}")

    card = folder / "model.inc"
    compiled = folder / "risefalltia.osdi"
    deck = folder / "ac.sp"
    missing = [shown(path) for path in (card, compiled, deck) if not path.is_file()]
    if missing:
        raise RecordError(f"no fitted model at {corner}: {', '.join(missing)} missing; it comes from {FIT_COMMAND}")
    text = deck.read_text()
    vdd = _setting(text, r"^\.param\s+vdd\s*=\s*(\S+)\s*$", ".param vdd", deck)
    temperature = _setting(text, r"^\.temp\s+(\S+)\s*$", ".temp", deck)
    return CornerModel(corner, vdd, temperature, card, compiled)


def with_channel(template, circuit):
    """A deck that includes bench/channel.inc, with it inlined and `circuit` in place of the channel."""
    deck = (ROOT / template).read_text()
    surroundings = (ROOT / "bench/channel.inc").read_text()
    if surroundings.count(CIRCUIT_INCLUDE) != 1:
        raise RecordError(f"bench/channel.inc no longer holds '{CIRCUIT_INCLUDE}' once")
    if deck.count(CHANNEL_INCLUDE) != 1 or deck.count(".control\n") != 1:
        raise RecordError(f"{template} must hold '{CHANNEL_INCLUDE}' and '.control' once each")
    return deck.replace(CHANNEL_INCLUDE, surroundings.replace(CIRCUIT_INCLUDE, circuit))


def model_circuit(vdd, temperature, card, compiled, deck):
    """`deck` with the fitted model's card and supply, and its compiled model loaded first."""
    deck = deck.replace(CIRCUIT_MARK, f".param vdd={vdd}\n.temp {temperature}\n.include {card}")
    return deck.replace(".control\n", f".control\npre_osdi {compiled}\n")


def model_deck(template, model):
    """A deck from bench/records/ with the bench surroundings inlined around the fitted model."""
    deck = with_channel(template, CIRCUIT_MARK)
    return model_circuit(model.vdd, model.temperature, model.card, model.compiled, deck)


def faults(log):
    """Lines of an ngspice log that report an error or an aborted analysis.

    ngspice can end a failed transient with exit code 0 and still write the part it has, so
    the log is read as well as the exit code.
    """
    markers = ("timestep too small", "aborted")
    return [
        line.strip()
        for line in log.splitlines()
        if line.lstrip().lower().startswith("error") or any(marker in line.lower() for marker in markers)
    ]


def simulate(deck_text, folder, name, expected):
    """Runs one deck with ngspice in `folder`; every expected raw file must be written anew."""
    folder.mkdir(parents=True, exist_ok=True)
    for raw in expected:
        (folder / raw).unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    found = faults(log.read_text(errors="replace"))
    if result.returncode != 0 or found:
        detail = found[0] if found else f"exit code {result.returncode}"
        raise RecordError(f"{shown(deck)} failed ({detail}); see {shown(log)}")
    absent = [raw for raw in expected if not (folder / raw).is_file()]
    if absent:
        raise RecordError(f"{shown(deck)} wrote no {', '.join(absent)}; see {shown(log)}")


def run_jobs(work, keys=CORNERS):
    """work(key) for every key, two at a time; returns the results and the errors by key."""
    results, errors = {}, {}
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {key: pool.submit(work, key) for key in keys}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except (RecordError, ValueError, OSError) as error:
                errors[key] = str(error)
    return results, errors


def write_csv(path, script, header, rows):
    """Comma-separated rows under a first line that names the generating script."""
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# generated by {script}", ",".join(header)]
    for row in rows:
        lines.append(",".join(_cell(row[name]) for name in header))
    path.write_text("\n".join(lines) + "\n")


def _cell(value):
    if isinstance(value, float):
        return f"{value:.6g}"
    text = str(value)
    if "," in text or '"' in text:
        return '"' + text.replace('"', '""') + '"'
    return text
