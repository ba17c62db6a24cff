# ==============================================================================
# extract.py  Model parameters from block simulations at one corner
# ==============================================================================
"""Runs the block simulations behind the model at the corner that signoff names,
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and reads the capacitors from the
netlist. Every function raises measure.MeasurementError when a simulation fails
or a figure is missing."""

import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from dapra import measure

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
CLOCK_PERIOD = 100e-9
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")

# Cells that the netlist supplies: a bench's own include of one is dropped.
CELLS = ("gain_stage", "ota_fc", "gs_core", "bias", "clkgen", "ladder", "flash_comp", "cdac", "sar_comp")


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    params: dict = field(default_factory=dict)

    @classmethod
    def from_environment(cls) -> "Corner":
        try:
            return cls(
                name=os.environ["SIGNOFF_CORNER"],
                vdd=float(os.environ["SIGNOFF_VDD"]),
                temp=float(os.environ["SIGNOFF_TEMP"]),
                header=Path(os.environ["SIGNOFF_HEADER"]),
                netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                folder=Path(os.environ["SIGNOFF_DIR"]),
                params={name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in ("vrefp", "vrefn", "vcm")},
            )
        except KeyError as missing:
            raise measure.MeasurementError(f"{missing} is not set: the model runs under signoff") from None


# ---- running ngspice ------------------------------------------------------------

def run_deck(corner: Corner, name: str, body: str, params: dict | None = None, minutes: float = 30) -> dict[str, float]:
    """Writes NAME.sp in the run folder around BODY, runs it on one thread and
    returns every `name = number` line that it printed."""
    lines = [f"Dapra model block run {name}",
             f".include {corner.header}",
             f".include {corner.netlist}"]
    for key, value in (params or {}).items():
        lines.append(f".param {key} = {value}")
    deck = corner.folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n" + body + "\n.end\n")
    (corner.folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise measure.MeasurementError(f"{name}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (corner.folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise measure.MeasurementError(f"{name}: ngspice exited with {done.returncode}")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "measure " in lowered and "failed" in lowered:
            raise measure.MeasurementError(f"{name}: {line.strip()}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def require(figures: dict, names, run: str) -> list[float]:
    values = []
    for name in names:
        if name not in figures or not math.isfinite(figures[name]):
            raise measure.MeasurementError(f"{run}: figure {name} was not printed")
        values.append(figures[name])
    return values


def bench_text(name: str, cut_control: bool = False) -> str:
    """A project bench as the netlist's cells see it: its own includes of cells
    dropped, $ROOT filled in, and optionally its .control section cut."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    lines = text.splitlines()[1:]
    kept = []
    for line in lines:
        include = re.match(r"\s*\.include\s+\$ROOT/cells/(\w+)\.spice", line, re.IGNORECASE)
        if include and include.group(1) in CELLS:
            continue
        if re.match(r"\s*\.end\s*$", line, re.IGNORECASE):
            continue
        kept.append(line.replace("$ROOT", str(ROOT)))
    text = "\n".join(kept)

    # The drawn gain stage is extracted flat, so its inner nets below the top
    # level carry the path with underscores (xgain.xcore.b0p is xgain.xcore_b0p).
    for instance in re.findall(r"^(x\w+)\s.*\sgain_stage\s*$", text, re.IGNORECASE | re.MULTILINE):
        text = re.sub(rf"\b({instance})\.(\w+)\.(\w+)", r"\1.\2_\3", text, flags=re.IGNORECASE)
    if cut_control:
        text = text.split(".control")[0]
    return text


def read_columns(path: Path, count: int) -> list[np.ndarray]:
    """Columns of an ngspice wrdata file: scale, value, scale, value ..."""
    if not path.exists():
        raise measure.MeasurementError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] < count or not np.all(np.isfinite(data)):
        raise measure.MeasurementError(f"{path.name} is short or garbled")
    return [data[:, k] for k in range(count)]


# ---- capacitors from the netlist ---------------------------------------------------

MIM = re.compile(r"^x\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$", re.IGNORECASE)
PLAIN_C = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)([fpn]?)\s*(?:\$.*)?$", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9}


def subckt_lines(netlist: Path, name: str) -> list[str]:
    lines, inside = [], False
    joined = netlist.read_text().replace("\n+", " ")
    for line in joined.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if inside:
            lines.append(line.strip())
    raise measure.MeasurementError(f"the netlist holds no subcircuit {name}")


def mim_instances(lines) -> list[tuple[str, str, float, float]]:
    found = []
    for line in lines:
        match = MIM.match(line)
        if not match:
            continue
        sizes = dict(re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", match.group(3)))
        sizes = {key.lower(): float(value) for key, value in sizes.items()}
        if "w" not in sizes or "l" not in sizes:
            raise measure.MeasurementError(f"MIM capacitor {line.split()[0]} has no W and L")
        found.append((match.group(1).lower(), match.group(2).lower(), sizes["w"], sizes["l"]))
    return found


def plain_capacitors(lines) -> list[tuple[str, str, float]]:
    found = []
    for line in lines:
        match = PLAIN_C.match(line)
        if match:
            found.append((match.group(1).lower(), match.group(2).lower(),
                          float(match.group(3)) * SCALE[match.group(4).lower()]))
    return found


def mim_capacitance(corner: Corner, sizes) -> dict[tuple[float, float], float]:
    """The kit's capacitance of each MIM size at this corner, from an AC run."""
    body, names = [], {}
    for k, (w, l) in enumerate(sorted(set(sizes))):
        body.append(f"V{k} n{k} 0 dc 0 ac 1")
        body.append(f"X{k} n{k} 0 sky130_fd_pr__cap_mim_m3_1 W={w} L={l}")
        names[(w, l)] = k
    body.append(".control")
    body.append("ac lin 1 1meg 1meg")
    for k in names.values():
        body.append(f"let c{k} = abs(imag(i(V{k})))/(2*pi*1e6)")
        body.append(f'echo "c{k} = $&c{k}"')
    body.append(".endc")
    figures = run_deck(corner, "mim", "\n".join(body))
    return {size: require(figures, [f"c{k}"], "mim")[0] for size, k in names.items()}


def matching_coefficient() -> float:
    """Relative sigma of a MIM capacitor times the root of its area (um), from the kit."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous/models_global.spice"
    match = re.search(r"sw_mm_cmim\s*=\s*([-+0-9.eE]+)", models.read_text()) if models.exists() else None
    if not match:
        raise measure.MeasurementError("the kit's MIM matching coefficient sw_mm_cmim was not found")
    return float(match.group(1))


@dataclass
class CdacArray:
    units_p: np.ndarray           # capacitors 6..0 and the dummy, F
    units_n: np.ndarray
    unit_area: float              # um2 of one unit
    parasitic: float              # top plate, per side, F


def unit_sum(values, instances, wires, top, bottom) -> float:
    """MIM capacitors and wiring between two nets."""
    total = sum(values[(w, l)] for a, b, w, l in instances if {a, b} == {top, bottom})
    return total + sum(c for a, b, c in wires if {a, b} == {top, bottom})


def cdac_array(lines, values) -> CdacArray:
    """The CDAC's capacitors from its subcircuit lines and the kit's value of each MIM size."""
    instances, wires = mim_instances(lines), plain_capacitors(lines)
    cdac = {}
    for side, top in (("p", "topp"), ("n", "topn")):
        plates = [f"pl{side}{k}" for k in (6, 5, 4, 3, 2, 1, 0)] + [f"pl{side}d"]
        cdac[side] = np.array([unit_sum(values, instances, wires, top, plate) for plate in plates])
        cdac[f"parasitic_{side}"] = sum(c for a, b, c in wires if top in (a, b) and "vss" in (a, b))
    if np.any(cdac["p"] <= 0) or np.any(cdac["n"] <= 0):
        raise measure.MeasurementError("a capacitor of the CDAC is missing from the netlist")
    unit = [(w, l) for a, b, w, l in instances if "topp" in (a, b)][0]
    return CdacArray(units_p=cdac["p"], units_n=cdac["n"], unit_area=unit[0] * unit[1],
                     parasitic=0.5 * (cdac["parasitic_p"] + cdac["parasitic_n"]))


def cdac_capacitors(corner: Corner) -> CdacArray:
    """The CDAC alone, with its MIM values from an AC run at the corner."""
    lines = subckt_lines(corner.netlist, "cdac")
    instances = mim_instances(lines)
    if not instances:
        raise measure.MeasurementError("the netlist's cdac holds no MIM capacitor")
    return cdac_array(lines, mim_capacitance(corner, [(w, l) for *_, w, l in instances]))


@dataclass
class Capacitors:
    gain_units_p: np.ndarray      # U0..U3, F
    gain_units_n: np.ndarray
    gain_unit_area: float         # um2 of one Cu
    summing_parasitic: float      # per side, F
    feedback_parasitic: float     # summing node to its own output, per side, F
    cdac_units_p: np.ndarray      # capacitors 6..0 and the dummy, F
    cdac_units_n: np.ndarray
    cdac_unit_area: float
    cdac_parasitic: float         # top plate, per side, F
    cmfb_p: float                 # output to CMC, per side, F


def capacitors(corner: Corner) -> Capacitors:
    stage = subckt_lines(corner.netlist, "gain_stage")
    dac = subckt_lines(corner.netlist, "cdac")
    stage_mim, dac_mim = mim_instances(stage), mim_instances(dac)
    values = mim_capacitance(corner, [(w, l) for *_, w, l in stage_mim + dac_mim])

    stage_wires = plain_capacitors(stage)
    gain = {}
    for side in "pn":
        summing = f"sum{side}"
        bottoms = [re.compile(rf".*b{k}{side}$") for k in range(4)]
        units = []
        for pattern in bottoms:
            nets = {b if a == summing else a for a, b, *_ in stage_mim if summing in (a, b) and pattern.match(b if a == summing else a)}
            if len(nets) != 1:
                raise measure.MeasurementError(f"gain_stage: bottom plate {pattern.pattern} of {summing} not found once")
            units.append(unit_sum(values, stage_mim, stage_wires, summing, nets.pop()))
        gain[side] = np.array(units)
        # Wiring from the summing node to its own output adds to every feedback
        # set. A capacitor between the two summing nodes counts twice to a
        # differential signal.
        output = f"out{side}"
        plates = {n for a, b, *_ in stage_mim if summing in (a, b) for n in (a, b)}
        gain[f"feedback_{side}"] = sum(c for a, b, c in stage_wires if {a, b} == {summing, output})
        gain[f"parasitic_{side}"] = sum((2 if {a, b} == {"sump", "sumn"} else 1) * c for a, b, c in stage_wires
                                        if summing in (a, b) and not ({a, b} <= plates) and output not in (a, b))
    cmfb = sum(values[(w, l)] for a, b, w, l in stage_mim if {a, b} == {"outp", "cmc"})

    cdac = cdac_array(dac, values)
    if np.any(gain["p"] <= 0):
        raise measure.MeasurementError("a capacitor of the array is missing from the netlist")

    unit_stage = [(w, l) for a, b, w, l in stage_mim if a.startswith("sum") or b.startswith("sum")][0]
    return Capacitors(
        gain_units_p=gain["p"], gain_units_n=gain["n"],
        gain_unit_area=unit_stage[0] * unit_stage[1],
        summing_parasitic=0.5 * (gain["parasitic_p"] + gain["parasitic_n"]),
        feedback_parasitic=0.5 * (gain["feedback_p"] + gain["feedback_n"]),
        cdac_units_p=cdac.units_p, cdac_units_n=cdac.units_n,
        cdac_unit_area=cdac.unit_area,
        cdac_parasitic=cdac.parasitic,
        cmfb_p=cmfb,
    )


# ---- OTA: open-loop gain, bandwidth and noise ----------------------------------------

@dataclass
class Amplifier:
    a0_db: float                  # worst over +/-0.31 V per side
    gbw_hz: float                 # into the bench's 1.7 pF
    track_noise: float            # V rms differential, sampled on the summing nodes in track


def amplifier(corner: Corner, caps: Capacitors) -> Amplifier:
    figures = run_deck(corner, "ota", bench_text("ota"))
    a0_db, gbw_mhz = require(figures, ["a0_db", "gbw_mhz"], "ota")

    # In track the OTA is in unity feedback and each output carries its summing
    # node with the array and the CMFB capacitor. The noise density comes from
    # .noise with the loop open at AC, then is shaped by the closed loop.
    array = float(np.sum(caps.gain_units_p)) + caps.summing_parasitic + caps.cmfb_p
    extra = max(array - 1.7e-12, 0.0)
    side = math.sqrt(extra / 2e-15)
    circuit = bench_text("ota", cut_control=True)
    control = f"""
XCXP  outp 0 sky130_fd_pr__cap_mim_m3_1 W={side:.3f} L={side:.3f}
XCXN  outn 0 sky130_fd_pr__cap_mim_m3_1 W={side:.3f} L={side:.3f}
.control
let shift = 0.3
repeat 4
  alter VLVL dc = shift
  op
  let shift = shift + (v(vcm) - (v(outp) + v(outn))/2)
end
alter VLVL dc = shift
op
ac dec 40 1k 10g
let loop = abs((v(outp) - v(outn)) / (v(inp) - v(inn)))
wrdata ota_loop.txt loop
noise v(outp, outn) VACP dec 40 1k 10g
setplot previous
wrdata ota_noise.txt onoise_spectrum
.endc
"""
    run_deck(corner, "ota_noise", circuit + control)
    frequency, loop = read_columns(corner.folder / "ota_loop.txt", 2)
    noise_frequency, density = read_columns(corner.folder / "ota_noise.txt", 2)
    if len(frequency) != len(noise_frequency) or np.max(np.abs(frequency / noise_frequency - 1)) > 1e-6:
        raise measure.MeasurementError("ota_noise: the AC and noise sweeps do not share their frequencies")
    shaped = (density / loop * loop / np.abs(1 + loop)) ** 2
    track_noise = float(np.sqrt(np.trapezoid(shaped, frequency)))
    return Amplifier(a0_db=a0_db, gbw_hz=gbw_mhz * 1e6, track_noise=track_noise)


# ---- SAR comparator: offset and noise ----------------------------------------------

@dataclass
class SarComparator:
    offset: float                 # V at the top plates, systematic
    density: float                # V/rtHz of one input device, white part
    integration: float            # s, from the rise of SCLK to the latch taking over
    noise: float                  # V rms at the inputs, one decision


def sar_comparator(corner: Corner) -> SarComparator:
    figures = run_deck(corner, "sarcomp", bench_text("sarcomp"))
    offset = require(figures, ["offset_mv"], "sarcomp")[0] * 1e-3

    # The pair integrates until dp and dn have fallen by a threshold, when the
    # latch's NMOS pair turns on; the noise bandwidth is 1/(2 T).
    circuit = bench_text("sarcomp", cut_control=True)
    control = """
.control
tran 0.05n 100n
let half = v(vdd)[0]/2
let turn = v(vdd)[0] - 0.45
let common = (v(xdut.dp) + v(xdut.dn))/2
meas tran rise when v(clk)=$&half rise=1
meas tran taken when common=$&turn fall=1
let integration = taken - rise
echo "integration = $&integration"
.endc
"""
    integration = require(run_deck(corner, "sarcomp_integration", circuit + control), ["integration"],
                          "sarcomp_integration")[0]

    # one input device at the pair's bias in integration (20 uA a side, sar_comp.spice)
    device = """
VDD   vdd 0 {vdd}
VG    g   0 dc {vcm} ac 1
VD    vdd d 0
XM    d g s 0 sky130_fd_pr__nfet_01v8 W=32 L=2 nf=4 AS=6.96 AD=4.64 PS=49.74 PD=33.16
IS    s 0 20u
CS    s 0 1
HOUT  out 0 VD 1
.control
noise v(out) VG dec 10 1meg 100meg
setplot previous
let white = inoise_spectrum[length(inoise_spectrum)-1]
echo "density = $&white"
.endc
"""
    density = require(run_deck(corner, "sarcomp_noise", device), ["density"], "sarcomp_noise")[0]
    if integration <= 0:
        raise measure.MeasurementError("sarcomp_integration: the latch took over before the clock rose")
    noise = math.sqrt(2) * density * math.sqrt(1 / (2 * integration))
    return SarComparator(offset=offset, density=density, integration=integration, noise=noise)


# ---- flash thresholds in situ and the sample lag in track ---------------------------

NOMINAL_THRESHOLDS = (0.0625, 0.125, 0.25, -0.0625, -0.125, -0.25)
THRESHOLD_FIGURES = ("thr_p8_err_mv", "thr_p4_err_mv", "thr_p2_err_mv", "thr_n8_err_mv", "thr_n4_err_mv", "thr_n2_err_mv")


def flash_thresholds(corner: Corner, speed: int) -> tuple[float, ...]:
    """The six thresholds at the pins, in the order of FLASH[5:0], by the
    bisection of the thresholds bench with the converter's drive."""
    name = f"thresholds_speed{speed}"
    figures = run_deck(corner, name, bench_text("thresholds"), {"speed": speed}, minutes=20)
    errors = require(figures, THRESHOLD_FIGURES, name)
    return tuple(nominal + error * 1e-3 for nominal, error in zip(NOMINAL_THRESHOLDS, errors))


def track_lag(corner: Corner, speed: int) -> float:
    name = f"track_speed{speed}"
    figures = run_deck(corner, name, bench_text("track"), {"speed": speed}, minutes=20)
    lag = require(figures, ["lag_ns"], name)[0] * 1e-9
    if not 0 <= lag < 1e-6:
        raise measure.MeasurementError(f"{name}: a lag of {lag * 1e9:.2f} ns is not a lag")
    return lag


# ---- gain stage: gain against output level and settling ------------------------------

FEEDBACK = {3: (1, 1, 1), 2: (1, 1, 0), 1: (1, 0, 0), 0: (0, 0, 0)}   # FB1 FB2 FB3
GAINS = {3: 1, 2: 2, 1: 4, 0: 8}
LEVELS = (-0.6, 0.2, 0.6)         # differential output, V, inside the 0.625 V span
NOMINAL_WINDOW = 1000.0           # amplify, ns
CUT_WINDOW = 150.0                # where G8 is still about 1 % short at tt


@dataclass(frozen=True)
class Frame:
    exponent: int
    x: float                      # differential source voltage
    window: float                 # amplify, ns


@dataclass
class StageRun:
    frames: list
    x: np.ndarray                 # differential input at the fall of PH1E
    y: np.ndarray                 # differential output at the fall of SARS
    window: np.ndarray            # s, scheduled start of amplify to the fall of SARS
    time: np.ndarray
    output: np.ndarray
    amplify_start: np.ndarray     # s, scheduled rise of AMP in each frame


def stage_frames(cut: bool) -> list:
    """Frames of the gain-stage transient. Each gain is measured between its
    last frames at -0.6 and +0.6 V, the first after +0.6 V and the second after
    -0.6 V, because the CDAC's top plates hold the previous sample when amplify
    starts and kick the output by an amount that follows it. With the cut
    window the cut pair comes in the same order and after the same levels."""
    frames = [Frame(3, 0.0, NOMINAL_WINDOW)]
    low, middle, high = LEVELS
    for exponent in (3, 2, 1, 0):
        gain = GAINS[exponent]
        levels = (middle, high, low, high) if cut else (middle, low, high)
        frames += [Frame(exponent, level / gain, NOMINAL_WINDOW) for level in levels]
        if cut:
            frames += [Frame(exponent, level / gain, CUT_WINDOW) for level in (low, high)]
    return frames


def pwl(points) -> str:
    return "pwl(" + " ".join(f"{t:.2f}n {v}" for t, v in points) + ")"


def stage_sources(frames) -> tuple[str, list[float], float]:
    """Enables and input of a frame list, in the gainstage bench's timing: TRACK
    falls 0.3 ns after a clock edge, the hold cycle, AMP for the window, then
    nine cycles of track. The input moves 600 ns before the sampling instant."""
    start = 4000.0
    track, amp, inputs = [(0, "{vdd}")], [(0, 0)], [(0, 0.0)]
    feedback = {k: [(0, "{vdd}")] for k in range(3)}
    starts = []
    level = 0.0
    for frame in frames:
        edge = start + 0.3
        inputs += [(start - 600, level), (start - 590, frame.x)]
        level = frame.x
        track += [(edge, "{vdd}"), (edge + 1, 0)]
        amp += [(edge + 100, 0), (edge + 101, "{vdd}")]
        end = edge + 100 + frame.window
        amp += [(end, "{vdd}"), (end + 1, 0)]
        track += [(end, 0), (end + 1, "{vdd}")]
        for k, bit in enumerate(FEEDBACK[frame.exponent]):
            feedback[k] += [(edge + 50, feedback[k][-1][1]), (edge + 51, "{vdd}" if bit else 0)]
        starts.append((edge + 100) * 1e-9)
        start = start + 100 + math.ceil(frame.window / 100) * 100 + 900
    stop = start - 900 + 200
    lines = [f"VTRK  trkd  0 {pwl(track)}", f"VAMP  ampd  0 {pwl(amp)}"]
    lines += [f"VFB{k + 1}  fb{k + 1}d 0 {pwl(feedback[k])}" for k in range(3)]
    lines += [f"VXP   xp    vcmi {pwl([(t, v / 2) for t, v in inputs])}",
              f"VXN   xn    vcmi {pwl([(t, -v / 2) for t, v in inputs])}"]
    return "\n".join(lines), starts, stop * 1e-9


def stage_harness(sources: str) -> str:
    """The gainstage bench's supplies, drivers and blocks around other enables."""
    text = (ROOT / "benches" / "gainstage.inc").read_text()
    head, rest = text.split("VTRK", 1)
    _, tail = rest.split("* ---- differential input", 1)
    blocks = "* ---- differential input" + tail.split(".tran", 1)[0]
    return head + sources + "\n\n" + blocks


def stage_run(corner: Corner, cut: bool) -> StageRun:
    frames = stage_frames(cut)
    sources, starts, stop = stage_sources(frames)
    # A 2 ns step limit: at ss_hot the four gains moved by at most 6e-5 and the
    # gain steps by 0.006 pp against the 0.5 ns of the gainstage bench, in a
    # third of the time.
    control = f"""
.tran 0.5n {stop * 1e9:.1f}n 0 2n
.save v(xp) v(xn) v(outp) v(outn) v(ph1e) v(sars)
.control
set wr_singlescale
set wr_vecnames
run
let xd = v(xp) - v(xn)
let yd = v(outp) - v(outn)
let pe = v(ph1e)
let sr = v(sars)
wrdata stage.txt xd yd pe sr
.endc
"""
    run_deck(corner, "stage", stage_harness(sources) + control, minutes=40)
    path = corner.folder / "stage.txt"
    if not path.exists():
        raise measure.MeasurementError("stage.txt was not written")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 5 or data.shape[0] < 100 or not np.all(np.isfinite(data)):
        raise measure.MeasurementError("stage.txt is short or garbled")
    time, xd, yd, ph1e, sars = data.T
    half = corner.vdd / 2
    later = time > 3e-6
    sampled = falling_edges(time[later], ph1e[later], half)
    stored = falling_edges(time[later], sars[later], half)
    if len(sampled) != len(frames) or len(stored) != len(frames):
        raise measure.MeasurementError(f"stage: {len(sampled)} samples and {len(stored)} CDAC samples for {len(frames)} frames")
    x = np.array([measure.sample_at(time, xd, t) for t in sampled])
    y = np.array([measure.sample_at(time, yd, t) for t in stored])
    return StageRun(frames=frames, x=x, y=y, window=stored - np.array(starts), time=time, output=yd,
                    amplify_start=np.array(starts))


def falling_edges(time: np.ndarray, signal: np.ndarray, threshold: float) -> np.ndarray:
    return measure.rising_edges(time, -signal, -threshold)
