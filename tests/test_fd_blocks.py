from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# nets that bench/fd/blocks.inc splits for its probes and ammeters, and the top's names for them
JOINED = {"fb_p": "ota_outp", "fb_n": "ota_outn", "vdd_bufp": "vdd", "vdd_bufn": "vdd", "0": "vss"}


def instances(text, joined=None):
    """Block instances (name -> nets and cell), lower case, with split nets joined again."""
    found = {}
    for line in text.splitlines():
        words = line.lower().split()
        if not words or not words[0].startswith("x") or words[-1] == "cparasitic" or "c=" in line:
            continue
        nets = [(joined or {}).get(net, net) for net in words[1:-1]]
        found[words[0]] = (nets, words[-1])
    return found


def top_instances():
    text = (ROOT / "circuit/risefalltia_fd.spice").read_text()
    body = text.split(".subckt risefalltia_fd", 1)[1].split(".ends", 1)[0]
    return instances(body.split("\n", 1)[1])


def test_placed_blocks_equal_the_top():
    placed = instances((ROOT / "bench/fd/blocks.inc").read_text(), JOINED)
    assert placed == top_instances()
    assert len(placed) == 7


def test_a_swapped_port_is_seen():
    text = (ROOT / "bench/fd/blocks.inc").read_text()
    swapped = text.replace("Xota vdd 0 inn inp ", "Xota vdd 0 inp inn ")
    assert swapped != text
    assert instances(swapped, JOINED) != top_instances()
