# ==============================================================================
# test_layout.py
# Matching of the drawn core in Magic's extraction
# ==============================================================================

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "build" / "layout"
CASES  = Path(__file__).parent / "cases"
DRAWN  = ("kaht_pnp", "kaht_rfb", "kaht_bias", "kaht_amp_core", "kaht_amp_fb")

# ---- rules -----------------------------------------------------------------------------------------------------

# The cases in tests/cases/ are written in Magic's 5 nm sky130 grid
CASE_UNIT_UM = 0.005
TOLERANCE_UM = 0.005
PNP_PITCH_UM = 6.44
RING         = {(dx, dy) for dx in (-1, 0, 1) for dy in (-1, 0, 1)} - {(0, 0)}
CHAINS       = {"A": ("sp", "vip", "outn"), "B": ("sn", "vin", "outp")}
SOURCE_ROWS  = ("D A B B D", "D A U A D", "D B B A D", "D T M C D", "D M T M D", "D F M T D")
UNIT_FINGERS = {"D": 1, "U": 2, "A": 2, "B": 2, "M": 2, "T": 2, "F": 2, "C": 4}
SOURCES      = {"M": "irefi", "A": "e1", "B": "e8", "C": "idac", "T": "ith"}
FEED         = {"F": "nfd"}
SOURCE_GATE  = "vbs"
MATCHED      = (("A", "B"), ("M", "T"))
PAIR         = {"A": "vip", "B": "vin"}
# Devices mirrored about the amplifier's axis, as the left device's (model, gate, channel nets) and the right's
MIRRORED     = {
    "xmsp/xmsn":   (("nfet_01v8", "nsb", {"fp", "vss"}), ("nfet_01v8", "nsb", {"fn", "vss"})),
    "xmcsp/xmcsn": (("nfet_01v8", "ncm", {"fp", "vss"}), ("nfet_01v8", "ncm", {"fn", "vss"})),
    "xmcp/xmcn":   (("nfet_01v8", "yp", {"outp", "fp"}), ("nfet_01v8", "yn", {"outn", "fn"})),
    "xmgp/xmgn":   (("nfet_01v8_lvt", "fp", {"yp", "vss"}), ("nfet_01v8_lvt", "fn", {"yn", "vss"})),
    "xmlp/xmln":   (("pfet_01v8", "vbp", {"yp", "vdd"}), ("pfet_01v8", "vbp", {"yn", "vdd"})),
    "xmpp/xmpn":   (("pfet_01v8", "vbp", {"xp", "vdd"}), ("pfet_01v8", "vbp", {"xn", "vdd"})),
    "xmqp/xmqn":   (("pfet_01v8_lvt", "vbpc", {"outp", "xp"}), ("pfet_01v8_lvt", "vbpc", {"outn", "xn"})),
    "xme1/xme2":   (("pfet_01v8_lvt", "scm", {"ncd", "ccs"}), ("pfet_01v8_lvt", "vocm", {"ncm", "ccs"})),
    "xmed1/xmed2": (("nfet_01v8", "ncd", {"ncd", "vss"}), ("nfet_01v8", "ncm", {"ncm", "vss"})),
}
FOLLOWERS    = ("outp", "vocm", "outn")

DEVICE   = re.compile(r'device\s+\S+\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+-?\d+\s+-?\d+((?:\s+\w+=\S+)*)'
                      r'\s+"[^"]*"((?:\s+"[^"]*"\s+-?\d+\s+\S+)+)')
TERMINAL = re.compile(r'"([^"]*)"\s+-?\d+\s+\S+')


@dataclass(eq=False)
class Device:
    """One device of a flat .ext, with its terminals' nets in Magic's order."""
    model:  str
    x:      int
    y:      int
    params: dict
    nets:   tuple


class ExtError(ValueError):
    """The text is not a Magic extraction with devices of the kind asked for."""


# ---- reading a flat .ext ---------------------------------------------------------------------------------------

def read_devices(text, kind):
    """Devices of a flat .ext whose model names hold kind; position and parameters in Magic's units."""
    if not re.search(r"^tech\s+\S+", text, re.MULTILINE):
        raise ExtError("no tech line: not a Magic .ext")
    devices = []
    for line in text.splitlines():
        if not line.startswith("device"):
            continue
        match = DEVICE.fullmatch(line.strip())
        if match is None:
            raise ExtError(f"unparsed device line: {line}")
        model, x, y, params, terminals = match.groups()
        if kind not in model:
            continue
        params = {key: int(value) for key, value in re.findall(r"(\w+)=(-?\d+)", params)}
        devices.append(Device(model, int(x), int(y), params, tuple(TERMINAL.findall(terminals))))
    if not devices:
        raise ExtError(f"no {kind} device in the .ext")
    return devices


# ---- kaht_pnp --------------------------------------------------------------------------------------------------

def pnp_misses(devices, unit_um):
    """What the array breaks of the rules: one e1 unit on the centroid of eight e8 units round it."""
    found = []
    units = {"e1": [], "e8": []}
    for device in devices:
        nets = set(device.nets) - {"vss"}
        if not nets:
            continue
        if len(nets) > 1 or not nets <= units.keys():
            found.append(f"a PNP at ({device.x}, {device.y}) has its emitter on {sorted(nets)}")
            continue
        units[nets.pop()].append((device.x * unit_um, device.y * unit_um))
    for name, count in (("e1", 1), ("e8", 8)):
        if len(units[name]) != count:
            found.append(f"{len(units[name])} PNPs on {name}, not {count}")
    if found:
        return found

    (x1, y1), = units["e1"]
    xc = sum(x for x, _ in units["e8"]) / 8
    yc = sum(y for _, y in units["e8"]) / 8
    if abs(xc - x1) > TOLERANCE_UM or abs(yc - y1) > TOLERANCE_UM:
        found.append(f"e1 at ({x1:.3f}, {y1:.3f}) um, the e8 centroid at ({xc:.3f}, {yc:.3f}) um")

    steps = set()
    for x, y in units["e8"]:
        step = (round((x - x1) / PNP_PITCH_UM), round((y - y1) / PNP_PITCH_UM))
        if max(abs(x - x1 - step[0] * PNP_PITCH_UM), abs(y - y1 - step[1] * PNP_PITCH_UM)) > TOLERANCE_UM:
            found.append(f"an e8 unit at ({x:.3f}, {y:.3f}) um is off the {PNP_PITCH_UM} um grid round e1")
        steps.add(step)
    if steps != RING:
        found.append(f"the e8 units sit at {sorted(steps)} pitches from e1, not on the ring of eight round it")
    return found


# ---- kaht_rfb --------------------------------------------------------------------------------------------------

def series(pool, start, finish):
    """Units taken from pool in series from net start to net finish, and a message if the chain breaks."""
    chain, net = [], start
    while net != finish:
        touching = [unit for unit in pool if net in unit.nets[1:]]
        if len(touching) != 1:
            return chain, f"{len(touching)} units go on from net {net} on the way from {start} to {finish}"
        unit = touching[0]
        pool.remove(unit)
        chain.append(unit)
        ends = list(unit.nets[1:])
        ends.remove(net)
        net = ends[0]
    return chain, None


def centroid(units, unit_um):
    # Each unit weighs its drawn length, so a short trim unit counts with R2 as the fraction of R2 it is.
    return sum(unit.x * unit.params["l"] for unit in units) / sum(unit.params["l"] for unit in units) * unit_um


def rfb_misses(devices, unit_um):
    """What the row breaks of the rules: ABBA over the long units, R1 at the centre, R1 and R2 of each side on one
    centroid."""
    for device in devices:
        if len(device.nets) != 3 or "l" not in device.params:
            raise ExtError(f"a resistor at ({device.x}, {device.y}) without its body, two ends and l")
    pool = [device for device in devices if set(device.nets[1:]) != {"vss"}]
    found = []
    sides = {}
    for side, (start, middle, finish) in CHAINS.items():
        r1, broken_r1 = series(pool, start, middle)
        r2, broken_r2 = series(pool, middle, finish)
        found += [f"side {side}: {message}" for message in (broken_r1, broken_r2) if message]
        sides[side] = r1, r2
    if pool:
        found.append(f"{len(pool)} units on neither chain")
    if found:
        return found

    long_l = max(unit.params["l"] for unit in devices)
    side_of = {unit: side for side, (r1, r2) in sides.items() for unit in r1 + r2}
    longs = sorted((unit for unit in side_of if unit.params["l"] == long_l), key=lambda unit: unit.x)
    for position, unit in enumerate(longs):
        if side_of[unit] != "ABBA"[position % 4]:
            found.append(f"long unit {position} at x = {unit.x * unit_um:.3f} um is on side {side_of[unit]}, "
                         f"where ABBA puts side {'ABBA'[position % 4]}")
    if len(longs) % 4:
        found.append(f"{len(longs)} long units make no whole ABBA groups")

    r1_units = set(sides["A"][0] + sides["B"][0])
    first = (len(longs) - len(r1_units)) // 2
    if set(longs[first:first + len(r1_units)]) != r1_units:
        found.append(f"the {len(r1_units)} R1 units are not the long units at the centre of the row")

    for side, (r1, r2) in sides.items():
        x1, x2 = centroid(r1, unit_um), centroid(r2, unit_um)
        if abs(x1 - x2) > TOLERANCE_UM:
            found.append(f"side {side}: R1 centroid at x = {x1:.4f} um, R2 centroid at x = {x2:.4f} um")
    return found


# ---- kaht_bias -------------------------------------------------------------------------------------------------

def source_letters(devices):
    """Letter of each source's inner net, read from its cascode: the lvt PMOS with one end on irefi (the master),
    e1, e8, idac or ith. The uncascoded feed's inner net is its own."""
    letters = {net: {letter} for letter, net in FEED.items()}
    for device in devices:
        if not device.model.endswith("_lvt"):
            continue
        _, one, other = device.nets
        for port, inner in ((one, other), (other, one)):
            for letter, name in SOURCES.items():
                if port == name:
                    letters.setdefault(inner, set()).add(letter)
    return letters


def bias_misses(devices, unit_um):
    """What the source array breaks of the rules: the units of SOURCE_ROWS, top row first, each row between its
    dummies (D, and U with its gate on the sources'), and e1 (A) with e8 (B), the master (M) with the threshold
    copy (T), on one centroid in x and y."""
    found = []
    letters = source_letters(devices)
    for inner, shared in letters.items():
        if len(shared) > 1:
            found.append(f"the cascodes of {' and '.join(SOURCES[letter] for letter in sorted(shared))} "
                         f"share their inner net {inner}")
    fingers = []
    for device in devices:
        if not device.model.endswith("pfet_01v8"):
            continue
        gate, source, drain = device.nets
        if {gate, source, drain} == {"vdd"}:
            fingers.append(("D", device))
        elif {source, drain} == {"vdd"} and gate == SOURCE_GATE:
            fingers.append(("U", device))
        elif gate == SOURCE_GATE and "vdd" in (source, drain):
            inner = drain if source == "vdd" else source
            if len(letters.get(inner, ())) == 1:
                fingers.append((next(iter(letters[inner])), device))
    if found:
        return found

    # rows from the top, by the fingers' y
    rows = []
    for finger in sorted(fingers, key=lambda finger: -finger[1].y):
        if rows and rows[-1][0][1].y - finger[1].y <= TOLERANCE_UM / unit_um:
            rows[-1].append(finger)
        else:
            rows.append([finger])
    if len(rows) != len(SOURCE_ROWS):
        return [f"the source fingers lie in {len(rows)} rows, not {len(SOURCE_ROWS)}"]

    for number, (row, expected) in enumerate(zip(rows, SOURCE_ROWS)):
        units = expected.split()
        sizes = [UNIT_FINGERS[letter] for letter in units]
        if len(row) != sum(sizes):
            found.append(f"row {number}: {len(row)} source fingers make no row of {' '.join(units)}")
            continue
        row.sort(key=lambda finger: finger[1].x)
        first = 0
        for position, (letter, size) in enumerate(zip(units, sizes)):
            group = row[first:first + size]
            first += size
            kinds = {kind for kind, _ in group}
            x, y = group[0][1].x * unit_um, group[0][1].y * unit_um
            if len(kinds) > 1:
                found.append(f"source unit {position} of row {number} at ({x:.3f}, {y:.3f}) um has fingers on "
                             f"{', '.join(sorted(kinds))}")
            elif kinds != {letter}:
                found.append(f"source unit {position} of row {number} at ({x:.3f}, {y:.3f}) um is {kinds.pop()}, "
                             f"where the interleave puts {letter}")

    # Each finger weighs its gate area.
    centroids = {}
    for letter, name in SOURCES.items():
        group = [device for kind, device in fingers if kind == letter]
        if not group:
            found.append(f"no source units on {name}")
            continue
        area = sum(device.params["w"] * device.params["l"] for device in group)
        centroids[letter] = tuple(sum(getattr(device, axis) * device.params["w"] * device.params["l"]
                                      for device in group) / area * unit_um for axis in ("x", "y"))
    for pair in MATCHED:
        if not all(letter in centroids for letter in pair):
            continue
        (x0, y0), (x1, y1) = (centroids[letter] for letter in pair)
        if abs(x0 - x1) > TOLERANCE_UM or abs(y0 - y1) > TOLERANCE_UM:
            found.append(f"source centroids of {SOURCES[pair[0]]} at ({x0:.4f}, {y0:.4f}) um and "
                         f"{SOURCES[pair[1]]} at ({x1:.4f}, {y1:.4f}) um")
    return found


# ---- kaht_amp_core ---------------------------------------------------------------------------------------------

def centre(device, unit_um):
    """A finger's gate centre in um; Magic places a device at its channel's lower left corner."""
    return (device.x + device.params["l"] / 2) * unit_um, (device.y + device.params["w"] / 2) * unit_um


def pair_centroids(devices, unit_um):
    """Each side's fingers of the input pair and their centroid, each finger weighing its gate area, and what is
    missing."""
    found, sides = [], {}
    for side, gate in PAIR.items():
        fingers = [device for device in devices if device.model.endswith("pfet_01v8_lvt") and device.nets[0] == gate]
        if not fingers:
            found.append(f"no finger of the input pair has its gate on {gate}")
            continue
        area = sum(device.params["w"] * device.params["l"] for device in fingers)
        points = [(centre(device, unit_um), device.params["w"] * device.params["l"]) for device in fingers]
        sides[side] = (fingers, (sum(x * weight for (x, _), weight in points) / area,
                                 sum(y * weight for (_, y), weight in points) / area))
    return sides, found


def amp_misses(devices, unit_um):
    """What the core breaks of the rules: the pair's two sides on one centroid in x and in y, as many fingers a side,
    a dummy at each end of each of its rows, and the MIRRORED devices' fingers mirrored about the pair's centroid."""
    sides, found = pair_centroids(devices, unit_um)
    if found:
        return found
    (fingers_a, (xa, ya)), (fingers_b, (xb, yb)) = sides["A"], sides["B"]
    if len(fingers_a) != len(fingers_b):
        found.append(f"{len(fingers_a)} fingers on {PAIR['A']} and {len(fingers_b)} on {PAIR['B']}")
    if abs(xa - xb) > TOLERANCE_UM or abs(ya - yb) > TOLERANCE_UM:
        found.append(f"the pair's centroids at ({xa:.4f}, {ya:.4f}) um ({PAIR['A']}) and ({xb:.4f}, {yb:.4f}) um ({PAIR['B']})")
    if len({device.y for device in fingers_a + fingers_b}) < 2:
        found.append("the input pair lies in one row, so its centroid has no second dimension")

    # dummies: the first and last finger of each row of the pair have gate, source and drain on one net
    for y in sorted({device.y for device in fingers_a + fingers_b}):
        row = sorted((device for device in devices if device.model.endswith("pfet_01v8_lvt") and device.y == y
                      and device.params["w"] == fingers_a[0].params["w"]), key=lambda device: device.x)
        for end in (row[0], row[-1]):
            if len(set(end.nets)) != 1:
                found.append(f"the pair's row at y = {y * unit_um:.3f} um ends in a finger on {sorted(set(end.nets))}, "
                             f"not a dummy")

    axis = (xa + xb) / 2
    for name, (left, right) in MIRRORED.items():
        groups = []
        for model, gate, channel in (left, right):
            groups.append(sorted((centre(device, unit_um) for device in devices if device.model.endswith(model)
                                  and device.model.split("__")[-1] == model and device.nets[0] == gate
                                  and set(device.nets[1:]) == channel)))
        if not groups[0] or len(groups[0]) != len(groups[1]):
            found.append(f"{name}: {len(groups[0])} fingers on the left, {len(groups[1])} on the right")
            continue
        mirrored = sorted((2 * axis - x, y) for x, y in groups[1])
        if any(x > axis for x, _ in groups[0]):
            found.append(f"{name}: the left device has fingers right of the axis at x = {axis:.3f} um")
        if any(abs(x0 - x1) > TOLERANCE_UM or abs(y0 - y1) > TOLERANCE_UM for (x0, y0), (x1, y1) in zip(groups[0], mirrored)):
            found.append(f"{name}: the fingers are not mirrored about the axis at x = {axis:.3f} um")
    return found


# ---- kaht_amp_fb -----------------------------------------------------------------------------------------------

def follower_misses(devices, unit_um):
    """What the native followers break of the rules: outp's, vocm's and outn's side by side in that order in one
    row, each drawn as a shifted copy of the others."""
    groups = {gate: [] for gate in FOLLOWERS}
    found = []
    for device in devices:
        gate = device.nets[0]
        if gate in groups:
            groups[gate].append(device)
        else:
            found.append(f"a native finger at x = {device.x * unit_um:.3f} um has its gate on {gate}")
    found += [f"no follower on {gate}" for gate, group in groups.items() if not group]
    if found:
        return found

    fingers = [device for group in groups.values() for device in group]
    if max(device.y for device in fingers) - min(device.y for device in fingers) > TOLERANCE_UM / unit_um:
        found.append("the followers are not in one row")
    order = [device.nets[0] for device in sorted(fingers, key=lambda device: device.x)]
    runs = [gate for position, gate in enumerate(order) if position == 0 or gate != order[position - 1]]
    if runs != list(FOLLOWERS):
        found.append(f"followers from left to right on {', '.join(runs)}, where the row puts {', '.join(FOLLOWERS)}")

    # A copy has the same fingers at the same offsets, with vdd on the same side.
    shapes = {}
    for gate, group in groups.items():
        left = min(device.x for device in group)
        shapes[gate] = sorted((device.x - left, device.params.get("w"), device.params.get("l"),
                               device.nets.index("vdd") if "vdd" in device.nets else -1) for device in group)
    if len({tuple(shape) for shape in shapes.values()}) > 1:
        found.append("the followers are not drawn alike: " +
                     "; ".join(f"{gate} {len(shape)} fingers" for gate, shape in shapes.items()))
    return found


# ---- the drawn cells -------------------------------------------------------------------------------------------

def extract(folder, work):
    """Flatten and extract the drawn cells from folder in Magic; the .ext texts and Magic's unit in um."""
    for cell in DRAWN:
        assert (folder / f"{cell}.mag").is_file(), f"{folder / cell}.mag is missing: draw it with make draw"
    magic = shutil.which("magic")
    assert magic, "magic is not on PATH"
    rcfile = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    assert rcfile.is_file(), f"no Magic start-up file for sky130A at {rcfile}: set PDK_ROOT"

    script = work / "extract.tcl"
    script.write_text(f"""crashbackups stop
drc off
extract path {work}
foreach cell {{{' '.join(DRAWN)}}} {{
    load {folder}/$cell.mag
    flatten ${{cell}}_flat
    load ${{cell}}_flat
    extract all
}}
puts "unit_um [cif scale out]"
quit -noprompt
""")
    result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                            cwd=work, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    unit = re.search(r"^unit_um\s+(\S+)", result.stdout, re.MULTILINE)
    assert result.returncode == 0 and unit, f"Magic did not finish the extraction:\n{log[-2000:]}"
    texts = {}
    for cell in DRAWN:
        ext = work / f"{cell}_flat.ext"
        assert ext.is_file(), f"Magic wrote no {ext.name}:\n{log[-2000:]}"
        texts[cell] = ext.read_text()
    return texts, float(unit.group(1))


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return extract(LAYOUT, tmp_path_factory.mktemp("layout"))


def test_drawn_array_is_centred(drawn):
    texts, unit_um = drawn
    found = pnp_misses(read_devices(texts["kaht_pnp"], "pnp"), unit_um)
    assert not found, "kaht_pnp: " + "; ".join(found)


def test_drawn_row_is_matched(drawn):
    texts, unit_um = drawn
    found = rfb_misses(read_devices(texts["kaht_rfb"], "res_"), unit_um)
    assert not found, "kaht_rfb: " + "; ".join(found)


def test_drawn_sources_are_interleaved(drawn):
    texts, unit_um = drawn
    found = bias_misses(read_devices(texts["kaht_bias"], "pfet"), unit_um)
    assert not found, "kaht_bias: " + "; ".join(found)


def test_drawn_amplifier_is_matched(drawn):
    texts, unit_um = drawn
    found = amp_misses(read_devices(texts["kaht_amp_core"], "fet"), unit_um)
    assert not found, "kaht_amp_core: " + "; ".join(found)


def amp_case(drawn, change):
    """The drawn core's extraction with one device line changed, and what the core's rules then find."""
    texts, unit_um = drawn
    lines = texts["kaht_amp_core"].split("\n")
    index = next(index for index, line in enumerate(lines) if change[0](line))
    lines[index] = change[1](lines[index])
    return amp_misses(read_devices("\n".join(lines), "fet"), unit_um)


def test_pair_finger_on_the_other_gate_is_caught(drawn):
    """One finger of vip moved onto vin: the sides' centroids part and their finger counts differ."""
    found = amp_case(drawn, (lambda line: line.startswith("device") and '"vip"' in line,
                             lambda line: line.replace('"vip"', '"vin"', 1)))
    assert any("fingers on vip" in line for line in found)
    assert any("the pair's centroids" in line for line in found)


def test_sink_finger_out_of_place_is_caught(drawn):
    """One finger of xmsp a micron to the left: its device is no longer mirrored about the axis."""
    def moved(line):
        words = line.split()
        words[3], words[5] = str(int(words[3]) - 200), str(int(words[5]) - 200)
        return " ".join(words)

    found = amp_case(drawn, (lambda line: line.startswith("device") and '"nsb"' in line and '"fp"' in line, moved))
    assert found == ["xmsp/xmsn: the fingers are not mirrored about the axis at x = 0.000 um"]


def test_drawn_followers_are_alike(drawn):
    texts, unit_um = drawn
    found = follower_misses(read_devices(texts["kaht_amp_fb"], "nvt"), unit_um)
    assert not found, "kaht_amp_fb: " + "; ".join(found)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(AssertionError, match="missing"):
        extract(tmp_path, tmp_path)


# ---- the array rules on hand-written cases ---------------------------------------------------------------------

def case(name):
    return (CASES / name).read_text()


def pnp_case(text):
    return pnp_misses(read_devices(text, "pnp"), CASE_UNIT_UM)


def test_good_array_passes():
    assert pnp_case(case("pnp_good.ext.txt")) == []


def test_e1_on_a_corner_is_caught():
    found = pnp_case(case("pnp_e1_corner.ext.txt"))
    assert any("centroid" in line for line in found)
    assert any("ring" in line for line in found)


def test_double_pitch_is_caught():
    """e8 at twice the pitch keeps the centroid; only the ring check sees it."""
    found = pnp_case(case("pnp_double_pitch.ext.txt"))
    assert found and not any("centroid" in line for line in found)


def test_unit_of_twice_the_size_is_caught():
    """Read in a unit twice Magic's, a good array is off the kit's pitch."""
    assert pnp_misses(read_devices(case("pnp_good.ext.txt"), "pnp"), 2 * CASE_UNIT_UM)


def test_seven_e8_units_are_caught():
    text = case("pnp_good.ext.txt")
    corner = "device msubckt sky130_fd_pr__pnp_05v5_W3p40L3p40 153 153 "
    dropped = "".join(line for line in text.splitlines(keepends=True) if not line.startswith(corner))
    assert dropped != text, "the corner e8 unit was not found to drop"
    assert "7 PNPs on e8, not 8" in pnp_case(dropped)


def test_emitters_shorted_together_are_caught():
    text = case("pnp_good.ext.txt").replace('"e1" 0 462400,2720 "vss"', '"e1" 0 462400,2720 "e8"')
    assert text != case("pnp_good.ext.txt"), "the e1 unit was not found to short"
    assert pnp_case(text)


def test_garbled_array_is_an_error():
    with pytest.raises(ExtError):
        read_devices(case("pnp_garbled.ext.txt"), "pnp")


# ---- the row rules on hand-written cases -----------------------------------------------------------------------

def rfb_case(text):
    return rfb_misses(read_devices(text, "res_"), CASE_UNIT_UM)


def test_good_row_passes():
    assert rfb_case(case("rfb_good.ext.txt")) == []


def test_swapped_units_are_caught():
    found = rfb_case(case("rfb_swapped.ext.txt"))
    assert sum("where ABBA puts" in line for line in found) == 2
    assert any(line.startswith("side A: R1 centroid") for line in found)
    assert any(line.startswith("side B: R1 centroid") for line in found)


def test_short_unit_one_pitch_out_is_caught():
    """One short unit a pitch inwards moves its side's R2 centroid by 10 nm and leaves ABBA as it was."""
    text = case("rfb_good.ext.txt").replace(" 2787 432 2788 433 ", " 2621 432 2622 433 ")
    assert text != case("rfb_good.ext.txt"), "the right short unit of side A was not found"
    assert [line[:20] for line in rfb_case(text)] == ["side A: R1 centroid "]


def test_open_chain_is_caught():
    text = case("rfb_good.ext.txt").replace('"a_4" 70', '"a_open" 70', 1)
    assert text != case("rfb_good.ext.txt"), "a join of side A was not found to open"
    assert any(line.startswith("side A: 0 units go on") for line in rfb_case(text))


def test_garbled_row_is_an_error():
    with pytest.raises(ExtError):
        read_devices(case("rfb_garbled.ext.txt"), "res_")


@pytest.mark.parametrize("text", ["", "timestamp 0\nversion 8.3\ntech sky130A\n"], ids=["empty", "no_devices"])
def test_ext_without_devices_is_an_error(text):
    with pytest.raises(ExtError):
        read_devices(text, "res_")


def test_text_that_is_no_ext_is_an_error():
    with pytest.raises(ExtError):
        read_devices(case("rfb_good.ext.txt").replace("tech sky130A", ""), "res_")


# ---- the source row rules on hand-written cases ----------------------------------------------------------------

def bias_case(text):
    return bias_misses(read_devices(text, "pfet"), CASE_UNIT_UM)


def test_good_sources_pass():
    assert bias_case(case("bias_good.ext.txt")) == []


def test_swapped_sources_are_caught():
    found = bias_case(case("bias_swapped.ext.txt"))
    assert sum("where the interleave puts" in line for line in found) == 2
    assert any(line.startswith("source centroids") for line in found)


def test_threshold_unit_off_centre_is_caught():
    """The centre's threshold unit and the master unit right of it change places: the two centroids part."""
    text = case("bias_good.ext.txt")
    for x in ("-4029", "29", "4413", "8471"):
        line = next(line for line in text.splitlines()
                    if line.startswith(f"device msubckt sky130_fd_pr__pfet_01v8 {x} 7753 "))
        swapped = line.replace("a_n9366_220#", "@").replace("a_n13166_220#", "a_n9366_220#").replace("@", "a_n13166_220#")
        text = text.replace(line, swapped)
    assert text != case("bias_good.ext.txt"), "the threshold and master units at the centre were not found"
    found = bias_case(text)
    assert sum("where the interleave puts" in line for line in found) == 2
    assert any(line.startswith("source centroids of irefi") and "ith at" in line for line in found)


def test_missing_dummy_is_caught():
    text = case("bias_good.ext.txt")
    dummy = "device msubckt sky130_fd_pr__pfet_01v8 -12957 28281 "
    dropped = "".join(line for line in text.splitlines(keepends=True) if not line.startswith(dummy))
    assert dropped != text, "the top row's left dummy was not found to drop"
    assert bias_case(dropped) == ["row 0: 7 source fingers make no row of D A B B D"]


def test_cascode_on_the_wrong_port_is_caught():
    text = case("bias_good.ext.txt").replace('"e8"', '"e1"')
    assert text != case("bias_good.ext.txt"), "the e8 cascode was not found"
    found = bias_case(text)
    assert "no source units on e8" in found
    assert sum("where the interleave puts" in line for line in found) == 4


def test_shorted_sources_are_caught():
    """Both cascodes of e1 and e8 on one inner net: the sources are shorted, and no unit can be told apart."""
    text = case("bias_good.ext.txt").replace("a_n11266_220#", "a_n12216_220#")
    assert text != case("bias_good.ext.txt"), "the e8 units' net was not found"
    assert bias_case(text) == ["the cascodes of e1 and e8 share their inner net a_n12216_220#"]


def test_garbled_sources_are_an_error():
    with pytest.raises(ExtError):
        read_devices(case("bias_garbled.ext.txt"), "pfet")
