# ==============================================================================
# loop_bench.py  Loop gains of the drawn gain stage, cut at gates
# ==============================================================================
"""The command bench `loop`: the differential and common-mode loop gains of the
gain stage as the netlist holds it, extracted or schematic, in the converter's
surroundings (benches/loop.sp). Run from the project's root under signoff:

    python3 -m dapra.loop_bench

The loops are broken at the gates of the OTA's input pair and of its two CMC
sinks, inside a copy of gain_stage named gain_stage_cut, so that every wire of
the drawn stage stays on the side that drives it. It exits non-zero when a
simulation fails or a figure is missing.
"""

import os
import re
import sys

from dapra import extract
from dapra.measure import MeasurementError

# gate nets of the OTA that are cut, and the port that each cut gate becomes
CUTS = {"sump": "GATEP", "sumn": "GATEN", "cmc": "GATEC"}
# nets of gain_stage that the bench drives or holds, added as ports
INNER = ("SUMP", "SUMN", "CMC")

# OTA devices whose saturation voids the margins: drain, gate, source in ota_fc
OTA = {
    "XM1": ("FOLDN", "INP", "TAIL"),
    "XM2": ("FOLDP", "INN", "TAIL"),
    "XM3": ("FOLDN", "VBP", "VDD"),
    "XM4": ("FOLDP", "VBP", "VDD"),
    "XM5": ("TAIL", "VBN", "VSS"),
    "XM6": ("OUTN", "VBPC", "FOLDN"),
    "XM7": ("OUTP", "VBPC", "FOLDP"),
    "XM8": ("OUTN", "VBNC", "SINKN"),
    "XM9": ("OUTP", "VBNC", "SINKP"),
    "XM10": ("SINKN", "CMC", "VSS"),
    "XM11": ("SINKP", "CMC", "VSS"),
}
# ota_fc pins as gain_stage connects them
OTA_PINS = {"INP": "sumn", "INN": "sump", "OUTP": "outp", "OUTN": "outn", "CMC": "cmc",
            "VDD": "vdd", "VSS": "vss", "VBN": "vbn", "VBNC": "vbnc", "VBP": "vbp", "VBPC": "vbpc"}
MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8\w*$", re.IGNORECASE)


def subckt_block(text: str, name: str) -> tuple[list[str], list[str]]:
    """The port list and the body lines of one subcircuit, continuations joined."""
    joined = re.sub(r"\n\+", " ", text)
    ports, body, inside = None, [], False
    for line in joined.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports, inside = words[2:], True
            continue
        if inside and words[0].lower() == ".ends":
            return ports, body
        if inside:
            body.append(line.strip())
    raise MeasurementError(f"the netlist holds no subcircuit {name}")


def device_model(words: list[str]) -> str | None:
    for word in words[1:]:
        if "=" in word:
            break
        if MOS.match(word):
            return word.lower()
    return None


def cut_flat(body: list[str]) -> tuple[list[str], dict[str, tuple[str, str]]]:
    """Extracted gain_stage: every MOS gate on a cut net moves to its port.
    Returns the lines and, for each OTA device, one finger's name and model."""
    lines, counts = [], dict.fromkeys(CUTS, 0)
    fingers = []
    for line in body:
        words = line.split()
        model = device_model(words) if words[0].lower().startswith("x") else None
        if model and len(words) > 5:
            drain, gate, source = (word.lower() for word in words[1:4])
            if gate in CUTS:
                counts[gate] += 1
                words[2] = CUTS[gate]
                line = " ".join(words)
            fingers.append((words[0].lower(), model, drain, gate, source))
        lines.append(line)
    missing = [net for net, count in counts.items() if count == 0]
    if missing:
        raise MeasurementError(f"gain_stage: no gate on {', '.join(missing)} to cut")

    chosen = {}
    for name, (drain, gate, source) in OTA.items():
        want = [OTA_PINS.get(net, f"xota_{net.lower()}") for net in (drain, gate, source)]
        for finger, model, d, g, s in fingers:
            if g == want[1] and {d, s} == {want[0], want[2]}:
                chosen[name] = (finger, model)
                break
        else:
            raise MeasurementError(f"gain_stage: no finger of ota_fc's {name} found by its nets")
    return lines, chosen


def cut_hierarchical(body: list[str], netlist: str) -> tuple[list[str], dict[str, tuple[str, str]]]:
    """Schematic gain_stage: ota_fc's INP, INN and CMC pins move to the ports."""
    lines, found = [], False
    for line in body:
        words = line.split()
        if words[0].lower().startswith("x") and words[-1].lower() == "ota_fc":
            # INP, INN and CMC are ota_fc's third, fourth and seventh pins
            for index in (3, 4, 7):
                words[index] = CUTS[words[index].lower()]
            line = " ".join(words)
            instance = words[0].lower()
            found = True
        lines.append(line)
    if not found:
        raise MeasurementError("gain_stage holds neither OTA devices nor an ota_fc instance")
    _, ota_body = subckt_block(netlist, "ota_fc")
    chosen = {}
    for line in ota_body:
        words = line.split()
        if words[0].upper() in OTA:
            chosen[words[0].upper()] = (f"{instance}.{words[0].lower()}", device_model(words))
    if set(chosen) != set(OTA):
        raise MeasurementError("ota_fc lacks one of XM1 to XM11")
    return lines, chosen


def cut_stage(netlist: str) -> tuple[str, dict[str, tuple[str, str]]]:
    ports, body = subckt_block(netlist, "gain_stage")
    flat = any(device_model(line.split()) for line in body if line.lower().startswith("x"))
    lines, chosen = cut_flat(body) if flat else cut_hierarchical(body, netlist)
    header = ".subckt gain_stage_cut " + " ".join(ports + list(INNER) + list(CUTS.values()))
    return "\n".join([header] + lines + [".ends gain_stage_cut"]), chosen


def saturation_lines(chosen: dict[str, tuple[str, str]]) -> str:
    """VDS - VDSAT of one finger of each OTA device, in mV, as deck lines."""
    lines = []
    for k, name in enumerate(OTA):
        finger, model = chosen[name]
        device = f"@m.xgain.{finger}.m{model}"
        lines.append(f"  let margin[{k}] = (abs({device}[vds]) - abs({device}[vdsat])) * 1000")
    return "\n".join(lines)


def main() -> int:
    corner = extract.Corner.from_environment()
    try:
        speed = int(float(os.environ["SIGNOFF_SPEED"]))
    except KeyError:
        raise MeasurementError("SIGNOFF_SPEED is not set: the loop rows run at both speeds") from None

    stage, chosen = cut_stage(corner.netlist.read_text())
    deck = extract.bench_text("loop")
    marker = "* @saturation"
    if marker not in deck:
        raise MeasurementError(f"benches/loop.sp has no line '{marker}'")
    deck = deck.replace(marker, saturation_lines(chosen))
    figures = extract.run_deck(corner, f"loop_speed{speed}", stage + "\n" + deck, {"speed": speed}, minutes=20)

    names = ["pm_deg", "cm_pm_deg", "cm_offset_mv", "sat_margin_mv", "pm_raw_deg", "cm_pm_raw_deg",
             "pm_track_deg", "pm_amplify_deg", "cm_pm_track_deg", "cm_pm_amplify_deg"]
    for name, value in zip(names, extract.require(figures, names, "loop")):
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
