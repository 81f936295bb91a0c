# Block runs, model fit and two-tones of one corner or sample

import cmath
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kardis import decks, netlist
from kardis.iip3 import LEVELS, TONES, WINDOW, amplitude, intercept, iip3_two_levels, two_tone_powers
from kardis.spectrum import tone_amplitudes
from kardis.model import CENTRE, Band, Paths, TwoTone, fit, taylor
from kardis.raw import read_raw

LEVEL = -25.0

# nets and devices that the block benches reach inside the top
NETS = {
    "gate": "xdut.gate", "src": "xdut.src", "drain": "xdut.drain", "fb": "xdut.fb",
    "x": "xdut.xcore.x", "n1g": "xdut.xcore.xcds.n1g", "s1": "xdut.xcore.xcds.s1",
    "n2g": "xdut.xcore.xcds.n2g", "p2g": "xdut.xcore.xcds.p2g",
}
INNER = {"kardis_cds": ("N1G", "S1", "N2G", "P2G"), "kardis_core": ("X",)}
# first unit of each array, whose VT offset shows that two runs drew alike
DEVICES = {
    "m1": "n.xdut.xcore.xmain.xm1.xu1.nsg13_lv_nmos", "n1": "n.xdut.xcore.xcds.xn1.xu1.nsg13_lv_nmos",
    "p1": "n.xdut.xcore.xcds.xp1.xu1.nsg13_lv_pmos", "mn2": "n.xdut.xcore.xcds.xmn2.xu1.nsg13_lv_nmos",
    "mp2": "n.xdut.xcore.xcds.xmp2.xu1.nsg13_lv_pmos",
}
# 6 to 9 GHz on a 0.1 GHz grid, which holds the centre, the tones and their products
FREQUENCIES = "ac lin 31 6e9 9e9"
# The whole circuit's two-tones of the fit, read at one level, take a 1 ps step, which is within
# 0.02 dB at the port of a 0.25 ps reference at tt (doc/design_notes.rst). The two-level
# benches keep benches/twotone.inc's 0.5 ps, since their IM3 at -30 dBm lies nearer the
# step's error.
FIT_STEP = 1e-12
POINTS = 81
# where the model's gain is held to the transistors' S21, and an AC sweep that holds them
GAIN_POINTS = (6e9, 7.5e9, 9e9)
GAIN_SWEEP = "ac lin 7 6e9 9e9"

# the top in the two-tone decks, fed by benches/twotone_source.inc
TWO_TONE_DUT = "XDUT rfin rfout ibias trim2 trim1 trim0 vdd 0 kardis\n"

TOP = """VS src 0 dc 0 ac 0
RS src rfin 50
RL rfout 0 50
XDUT rfin rfout ibias trim2 trim1 trim0 vdd 0 kardis
"""


class BenchError(RuntimeError):
    pass


def units(path):
    """Kit instances of the units of a core array, such as cds.xmp2, inside the bench's top."""
    devices = {device.path: device for device in netlist.read()}
    if path not in devices:
        raise BenchError(f"no device {path} in the core's schematic")
    device = devices[path]
    if "instances" not in device.params:
        raise BenchError(f"{path} is no array of units")
    block, name = path.split(".")
    count = round(device.params["instances"])
    return [f"n.xdut.xcore.x{block}.{name}.xu{index}.n{device.kind}" for index in range(1, count + 1)]


def lasting(settings, stop):
    """Transient settings that run on to stop seconds, for a window that ends there."""
    pattern = re.compile(r"^(\.tran\s+\S+\s+)\S+", re.IGNORECASE | re.MULTILINE)
    if len(pattern.findall(settings)) != 1:
        raise BenchError("the two-tone settings hold no single .tran line")
    return pattern.sub(lambda match: f"{match.group(1)}{stop * 1e9:.6g}n", settings)


def stepped(settings, step=FIT_STEP):
    """Transient settings with this step and largest step."""
    pattern = re.compile(r"^\.tran\s+\S+\s+(\S+)\s+(\S+)\s+\S+\s*$", re.IGNORECASE | re.MULTILINE)
    if len(pattern.findall(settings)) != 1:
        raise BenchError("the two-tone settings hold no single .tran line with a start time and a largest step")
    return pattern.sub(lambda match: f".tran {step * 1e12:.6g}p {match.group(1)} {match.group(2)} {step * 1e12:.6g}p",
                       settings)


def retuned(drive, tones):
    """Two-tone drive with its sine sources moved to these tones."""
    pattern = re.compile(r"(sin\(0 \{vtone\} )[-+0-9.eE]+\)")
    if len(pattern.findall(drive)) != 2:
        raise BenchError("the two-tone drive holds no pair of sine sources at {vtone}")
    if tuple(tones) == TONES:
        return drive

    # the comments name the usual tones, so they go with them
    frequencies = iter(tones)
    drive = "\n".join(line for line in drive.splitlines() if not line.startswith("*")) + "\n"
    return pattern.sub(lambda match: f"{match.group(1)}{next(frequencies) / 1e9:.6g}e9)", drive)


def draws():
    lines = [f"let dvt_{name} = @{device}[delvto]" for name, device in DEVICES.items()]
    return "\n".join(lines), " ".join(f"dvt_{name}" for name in DEVICES)


def saved(*names):
    return " ".join(f"v({NETS[name]})" for name in names)


def check_inner_nets(text):
    """Fail unless the block benches can reach the inner nets that they drive."""
    for cell, nets in INNER.items():
        match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
        if not match:
            raise BenchError(f"no subcircuit {cell} in the circuit")
        body = match.group(0).upper()
        for net in nets:
            if not re.search(rf"\s{net}(\s|$)", body, re.MULTILINE):
                raise BenchError(f"{cell} has no net {net}: the block benches need its schematic")


def whole_two_tone(name, pair_off=False, currents=()):
    """Deck body of the whole circuit's two-tone at LEVEL a tone, the pair cut off at code 0 if asked.

    Only the port, DRAIN and the device currents asked for are kept, which spares the run the
    memory of every node. The save follows the reset, which would drop the device currents.
    """
    settings = stepped(decks.source_text("benches/twotone.inc"))
    drive = decks.source_text("benches/twotone_source.inc") + TWO_TONE_DUT
    code_zero = "alter vt2 dc 0\nalter vt1 dc 0\nalter vt0 dc 0\n" if pair_off else ""
    kept = " ".join(["v(rfout)", saved("drain"), *currents])
    return f"""{settings}
{drive}
.control
set num_threads=1
alterparam pin={LEVEL:g}
reset
save {kept}
{code_zero}run
write {name}.raw {kept}
.endc"""


def gain_points(plots, frequencies, name):
    """Gain in dB at these frequencies of an AC run driven by 1 V behind 50 ohm, 0.5 V of wave."""
    if len(plots) != 1:
        raise BenchError(f"{name}.raw holds {len(plots)} plots, not 1")
    plot = plots[0]
    found = []
    for frequency in frequencies:
        index = int(np.argmin(np.abs(plot.scale - frequency)))
        if abs(plot.scale[index] - frequency) > 1:
            raise BenchError(f"{name}.raw misses {frequency / 1e9:g} GHz")
        found.append(20 * math.log10(abs(complex(plot["v(rfout)"][index])) / 0.5))
    return found


def per_wave(time, value, frequencies, powers):
    """Phasors of a whole circuit's two-tone trace at these frequencies, per volt of available wave
    raised to each power. Sine sources have the phase -90 degrees, and so has a cubic's product
    of them."""
    wave = amplitude(LEVEL)
    bins = tone_amplitudes(time, value, *WINDOW, frequencies)
    return [level * cmath.exp(-2j * math.pi * frequency * WINDOW[0]) / (-1j * wave ** power)
            for level, frequency, power in zip(bins, frequencies, powers)]


def intercepts(plot):
    """IIP3 at the port and at DRAIN of a whole circuit's two-tone at LEVEL a tone."""
    values = []
    for vector in ("v(rfout)", f"v({NETS['drain']})"):
        fundamental, im3 = two_tone_powers(*plot.trace(vector), *WINDOW)
        values.append(intercept(LEVEL, fundamental, im3))
    return values


def port_two_tone(plot):
    """Tones and third-order products at the port of a whole circuit's two-tone at LEVEL a tone."""
    low, high = TONES
    phasors = per_wave(*plot.trace("v(rfout)"), [low, high, 2 * low - high, 2 * high - low], (1, 1, 3, 3))
    return TwoTone(tones=TONES, fundamental=tuple(phasors[:2]), products=tuple(phasors[2:]))


@dataclass
class Run:
    folder: Path
    # The mismatch bench keeps the whole circuit on the schematics too, so that its two-tone
    # draws the same devices in the same order as the block runs.
    schematic_whole: bool = False

    def deck(self, name, title, body, schematic=True):
        text = decks.deck(title, body, schematic=schematic)
        if schematic:
            check_inner_nets(text)
        decks.run(text, self.folder, name)
        try:
            return read_raw(self.folder / f"{name}.raw")
        except ValueError as error:
            raise BenchError(str(error)) from None

    # operating point and in-band AC of the whole circuit

    def paths(self):
        let, dvt = draws()
        body = TOP.replace("dc 0 ac 0", "dc 0 ac 1") + f"""IX {NETS['x']} 0 dc 0 ac 0
.control
set num_threads=1
set appendwrite
op
{let}
write paths.raw {saved(*NETS)} {dvt}
{FREQUENCIES}
write paths.raw {saved('gate', 'src', 'n1g', 'fb', 's1', 'n2g', 'p2g', 'drain')} v(rfout)
alter vs ac=0
alter ix ac=1
{FREQUENCIES}
write paths.raw v(rfout)
.endc"""
        plots = self.deck("paths", "KARDIS operating point and small-signal phasors of both paths from 6 to 9 GHz", body)
        if len(plots) != 3:
            raise BenchError(f"paths.raw holds {len(plots)} plots, not 3")
        op, signal, sunk = plots
        self.op = {name: float(op[f"v({net})"][0]) for name, net in NETS.items()}
        self.draw = {name: float(op[f"dvt_{name}"][0]) for name in DEVICES}

        # the source of 1 V gives an available wave of 0.5 V
        wave = 0.5

        def node(name):
            return np.asarray(signal[f"v({NETS[name]})"], dtype=complex) / wave

        frequency = np.asarray(signal.scale, dtype=float)
        self.band = Band(frequency=frequency, gate=node("gate"), pair_in=(node("n2g") + node("p2g")) / 2,
                         gain=np.asarray(signal["v(rfout)"], dtype=complex) / wave)
        centre = self.band.index(CENTRE)
        if not np.allclose(sunk.scale, frequency):
            raise BenchError("the two AC sweeps of paths.raw ran on different frequencies")
        self.z_x = np.asarray(sunk["v(rfout)"], dtype=complex)
        self.phasors = Paths(
            gate=node("gate")[centre], vgs=(node("gate") - node("src"))[centre],
            stage1_in=((node("n1g") + node("fb")) / 2)[centre], s1=node("s1")[centre],
            pair_in=self.band.pair_in[centre], z_x=self.z_x[centre])
        self.gain = self.band.gain[centre]
        self.divider_ratio = abs(node("fb")[centre] / node("n1g")[centre])
        return self.phasors

    def same_draw(self, plot, name):
        for device, value in self.draw.items():
            other = float(plot[f"dvt_{device}"][0])
            if not math.isclose(other, value, rel_tol=1e-9, abs_tol=1e-15):
                raise BenchError(f"{name}.sp drew {other:g} V of VT offset for {device}, the paths run {value:g} V")

    def sweep(self, name, title, forced, held, measured, span):
        """DC transfer: forced nets move together by the sweep, held nets stay at the operating point."""
        let, dvt = draws()
        lines = [TOP, "VSW sw 0 dc 0"]
        for net in forced:
            lines.append(f"B{net.upper()} {NETS[net]} 0 V = {self.op[net]:.12g} + v(sw)")
        for net in held:
            lines.append(f"VH{net.upper()} {NETS[net]} 0 dc {self.op[net]:.12g}")
        step = 2 * span / (POINTS - 1)
        lines.append(f""".control
set num_threads=1
set appendwrite
op
{let}
write {name}.raw {dvt}
dc vsw {-span:.6g} {span + step / 2:.6g} {step:.6g}
write {name}.raw i(vh{measured})
.endc""")
        plots = self.deck(name, title, "\n".join(lines))
        if len(plots) != 2:
            raise BenchError(f"{name}.raw holds {len(plots)} plots, not 2")
        self.same_draw(plots[0], name)
        return plots[1].scale, plots[1][f"i(vh{measured})"]

    def s1_at_centre(self, name, title, sources):
        """S1's operating point and its in-band phasor, with these sources added to the top."""
        let, dvt = draws()
        body = TOP + sources + f""".control
set num_threads=1
set appendwrite
op
{let}
write {name}.raw {saved('s1')} {dvt}
{FREQUENCIES}
write {name}.raw {saved('s1')}
.endc"""
        plots = self.deck(name, title, body)
        if len(plots) != 2:
            raise BenchError(f"{name}.raw holds {len(plots)} plots, not 2")
        self.same_draw(plots[0], name)
        index = int(np.argmin(np.abs(plots[1].scale - CENTRE)))
        if abs(plots[1].scale[index] - CENTRE) > 1:
            raise BenchError(f"the AC sweep of {name} misses {CENTRE:g} Hz")
        return float(plots[0][f"v({NETS['s1']})"][0]), complex(plots[1][f"v({NETS['s1']})"][index])

    def stage1_load(self):
        held, load = self.s1_at_centre(
            "stage1_load", "KARDIS in-band load of stage 1, N1G and FBI held",
            f"""VHN1G {NETS['n1g']} 0 dc {self.op['n1g']:.12g}
VHFB {NETS['fb']} 0 dc {self.op['fb']:.12g}
IS1 0 {NETS['s1']} dc 0 ac 1
""")
        self.s1_shift = held - self.op["s1"]
        return load

    def stage1_transfer(self):
        """Stage 1's own in-band gain: N1G and FBI driven together, GATE held, S1 free.

        In the whole circuit S1 also carries what the main path feeds into it (DRAIN's wiring
        to TANK, X at the pair's gates), which no DC transfer holds, so the check of the DC gain
        is made against the stage driven at its own inputs, as its definition reads.
        """
        return self.s1_at_centre(
            "stage1_ac", "KARDIS in-band gain of stage 1 from N1G and FBI, GATE held",
            f"""VHG {NETS['gate']} 0 dc {self.op['gate']:.12g} ac 0
VHN1G {NETS['n1g']} 0 dc {self.op['n1g']:.12g} ac 1
VHFB {NETS['fb']} 0 dc {self.op['fb']:.12g} ac 1
""")[1]

    # all block runs and the fit

    def fit(self):
        phasors = self.paths()
        peak = 2 * amplitude(LEVEL)

        # sweep each input over twice its two-tone peak
        def span(phasor):
            return round(max(2 * peak * abs(phasor), 0.02), 3)

        # each DC transfer: its run, the nets forced and held, the net whose current is read, the
        # sign that makes it the current the block sinks, and where it runs
        transfers = [
            ("main", "main_dc", "KARDIS DC transfer of M1 with its cascode, GATE swept, SRC and DRAIN held",
             ["gate"], ["src", "drain"], "src", phasors.vgs, 1, "main path: kardis_main at its pins"),
            ("stage1", "stage1_dc", "KARDIS DC transfer of CDS stage 1, N1G and FBI swept, S1 held",
             ["n1g", "fb"], ["s1"], "s1", phasors.stage1_in, -1,
             "stage 1: drives N1G and S1 inside kardis_cds, on the schematic of kardis_cds"),
            ("pair", "pair_dc", "KARDIS DC transfer of the CDS pair, N2G and P2G swept, X held",
             ["n2g", "p2g"], ["x"], "x", phasors.pair_in, -1,
             "pair: drives N2G and P2G inside kardis_cds and X inside kardis_core, on their schematics"),
        ]
        for attribute, name, title, forced, held, measured, phasor, sign, where in transfers:
            volts, current = self.sweep(name, title, forced, held, measured, span(phasor))
            setattr(self, attribute, taylor(volts, sign * current))
            print(f"{where}, {len(volts)} points over +-{volts[-1]:.3f} V", flush=True)

        self.load = self.stage1_load()
        self.stage1_own = self.stage1_transfer()
        self.nf_db = self.noise_figure()
        self.code0 = self.main_two_tone()
        self.nominal = self.cds_two_tone()
        self.result = fit(self.main, self.stage1, self.pair, self.load, phasors, self.band, self.code0,
                          self.nominal, stage1_own=self.stage1_own)
        return self.result

    def noise_figure(self):
        """Noise figure of the whole circuit at 7.5 GHz, the middle of three points, source at 290 K."""
        # Set the source's dtemp from the corner's temperature to hold it at 290 K. ngspice 45 reads
        # an instance temp as an offset from TNOM (27 C), so temp=16.85 would give 317 K everywhere.
        try:
            offset = 16.85 - float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError):
            raise BenchError("$SIGNOFF_TEMP is not a temperature, so the source cannot be held at 290 K") from None
        body = TOP.replace("dc 0 ac 0", "dc 0 ac 1").replace("RS src rfin 50", f"RS src rfin 50 dtemp={offset:.4g}") \
            .replace("RL rfout 0 50", "RL rfout 0 50 noisy=0") + f""".control
set num_threads=1
op
noise v(rfout) VS lin 3 7.4e9 7.6e9
setplot noise1
let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_db = nf[1]
echo "nf_db = $&nf_db"
.endc"""
        text = decks.deck("KARDIS noise figure at 7.5 GHz", body, schematic=True)
        log = decks.run(text, self.folder, "noise")
        match = re.search(r"^nf_db = ([-+0-9.eE]+)\s*$", log, re.MULTILINE)
        if not match:
            raise BenchError("noise.sp printed no nf_db")
        value = float(match.group(1))
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"noise.sp gives a noise figure of {value} dB")
        return value

    # two-tones

    def model_card(self):
        parameters = " ".join(f"{key}={value:.9g}" for key, value in self.result.parameters(self.nf_db).items())
        return f"NLNA rfin rfout kardis_fit\n.model kardis_fit kardis {parameters}\n"

    def ac_gain(self, name, title, top, frequencies, **where):
        """Gain in dB at these frequencies of an AC run of this top, driven from TOP's source."""
        body = top + f""".control
set num_threads=1
op
{GAIN_SWEEP}
write {name}.raw v(rfout)
.endc"""
        decks.run(decks.deck(title, body, **where), self.folder, name)
        return gain_points(read_raw(self.folder / f"{name}.raw"), frequencies, name)

    def model_gain(self, frequencies=GAIN_POINTS):
        """The model's small-signal gain in dB at these frequencies, from an AC run of the model."""
        top = TOP.replace("dc 0 ac 0", "dc 0 ac 1").replace(TWO_TONE_DUT, "") + self.model_card()
        return self.ac_gain("model_gain", "KARDIS model gain", top, frequencies, with_circuit=False)

    def transistor_gain(self, frequencies=GAIN_POINTS):
        """S21 in dB of the whole circuit at these frequencies, the core from signoff's netlist."""
        top = TOP.replace("dc 0 ac 0", "dc 0 ac 1")
        return self.ac_gain("transistor_gain", "KARDIS S21 of the whole circuit", top, frequencies, schematic=False)

    def model_two_tone(self, tones=TONES, levels=LEVELS, window=WINDOW, name="model_twotone"):
        settings = lasting(decks.source_text("benches/twotone.inc"), window[1])
        drive = retuned(decks.source_text("benches/twotone_source.inc"), tones)
        low, high = levels
        body = f"""{settings}
{drive}
{self.model_card()}.control
set num_threads=1
set appendwrite
foreach level {low:g} {high:g}
  alterparam pin=$level
  reset
  run
  write {name}.raw v(rfout)
end
.endc"""
        title = f"KARDIS model two-tone at {low:g} and {high:g} dBm a tone"
        if tuple(tones) != TONES:
            title += f", tones at {tones[0] / 1e9:g} and {tones[1] / 1e9:g} GHz"
        decks.run(decks.deck(title, body, with_circuit=False), self.folder, name)
        plots = read_raw(self.folder / f"{name}.raw")
        if len(plots) != 2:
            raise BenchError(f"{name}.raw holds {len(plots)} plots, not 2")
        return iip3_two_levels(plots[0].trace("v(rfout)"), plots[1].trace("v(rfout)"), *window, low, high, *tones)

    def main_two_tone(self):
        """The whole circuit's two-tone with the pair cut off at code 0, read at the port.

        The cubic is read at the port, so the buffer's own cubic, driven by the main path's
        swing at DRAIN, rides on the main branch.
        """
        body = whole_two_tone("main_twotone", pair_off=True)
        plots = self.deck("main_twotone", "KARDIS two-tone with the CDS pair cut off, -25 dBm a tone", body)
        if len(plots) != 1:
            raise BenchError(f"main_twotone.raw holds {len(plots)} plots, not 1")
        port, drain = intercepts(plots[0])
        print(f"main path alone: whole circuit at code 0, IIP3 {port:.3f} dBm at the port and "
              f"{drain:.3f} dBm at DRAIN", flush=True)
        return port_two_tone(plots[0])

    def cds_two_tone(self):
        """The whole circuit's two-tone at the nominal code, read at the port.

        What it adds to the two-tone at code 0 is the CDS path's part, X loaded by the cascode
        and the main path as in the circuit. The pair's own current at X is read in the same run
        and printed beside it, since the path also moves GATE and M1. The same run gives the
        schematic circuit's intercepts at the port and at DRAIN.
        """
        nmos, pmos = (units(path) for path in ("cds.xmn2", "cds.xmp2"))
        currents = [f"@{device}[ids]" for device in nmos + pmos]
        body = whole_two_tone("cds_twotone", currents=currents)
        plots = self.deck("cds_twotone", "KARDIS two-tone of the whole circuit at the nominal code, -25 dBm a tone, "
                          "the pair's current read at X", body)
        if len(plots) != 1:
            raise BenchError(f"cds_twotone.raw holds {len(plots)} plots, not 1")
        plot = plots[0]
        self.schematic_port, self.schematic_drain = intercepts(plot)
        nominal = port_two_tone(plot)

        # the nMOS sinks from X what the pMOS does not source
        sunk = (sum(plot[f"i({current})"] for current in currents[:len(nmos)])
                - sum(plot[f"i({current})"] for current in currents[len(nmos):]))
        frequencies = nominal.product_frequencies()
        own = per_wave(plot.scale, sunk, frequencies, (3, 3))
        z_x = [self.z_x[self.band.index(frequency)] for frequency in frequencies]
        added = [on - off for on, off in zip(nominal.products, self.code0.products)]
        ratios = ", ".join(f"{abs(a / (i * z)):.2f} at {math.degrees(cmath.phase(a / (i * z))):+.0f} deg"
                           for a, i, z in zip(added, own, z_x))
        print(f"CDS path: the whole circuit at the nominal code on the schematics gives {self.schematic_port:.3f} dBm "
              f"at the port; what the path adds to each product there is {ratios} times the pair's own current "
              f"at X through z_x", flush=True)
        return nominal

    def transistor_two_tone(self):
        """IIP3 at the port of the whole circuit at the nominal code.

        On the schematics (the mismatch bench) it is the run that the CDS branch was read from,
        since that run draws the same devices; otherwise the whole circuit with the core from
        signoff's netlist runs here.
        """
        if self.schematic_whole:
            if not hasattr(self, "schematic_port"):
                raise BenchError("the whole circuit's two-tone on the schematics has not run: fit first")
            self.whole_source = "schematic (the run that the CDS branch is read from)"
            self.transistor_drain = self.schematic_drain
            return self.schematic_port
        body = whole_two_tone("transistor_twotone")
        text = decks.deck("KARDIS two-tone of the whole circuit at -25 dBm a tone", body, schematic=False)
        self.whole_source = "schematic" if not re.search(
            r"^\.subckt\s+kardis_core\b", decks.signoff_files()[1].read_text(), re.IGNORECASE | re.MULTILINE) \
            else "netlist of kardis_core from signoff"
        decks.run(text, self.folder, "transistor_twotone")
        plots = read_raw(self.folder / "transistor_twotone.raw")
        if len(plots) != 1:
            raise BenchError(f"transistor_twotone.raw holds {len(plots)} plots, not 1")
        port, self.transistor_drain = intercepts(plots[0])
        return port


def report(run):
    fit_result = run.result
    print(f"main a1 {run.main.c1:.5g} A/V, a2 {run.main.c2:.5g} A/V2, a3 {run.main.c3:.5g} A/V3 (DC, vgs)")
    print(f"stage 1 {run.stage1.c1:.5g} A/V, {run.stage1.c2:.5g} A/V2, {run.stage1.c3:.5g} A/V3 (DC, S1 held)")
    print(f"pair {run.pair.c1:.5g} A/V, {run.pair.c2:.5g} A/V2, {run.pair.c3:.5g} A/V3 (DC, X held)")
    print(f"stage-1 load {abs(run.load):.1f} ohm at {math.degrees(np.angle(run.load)):.1f} deg, "
          f"S1 {1000 * run.s1_shift:.2f} mV from its operating point with N1G and FBI held")
    for name, branch in (("main", fit_result.main), ("cds", fit_result.cds)):
        print(f"model {name} branch: a1 {branch.a1:.5g} A/V, a2 {branch.a2:.5g} A/V2, a3 {branch.a3:.5g} A/V3, "
              f"pole pair at {branch.pole.hz / 1e9:.3f} GHz with q {branch.pole.q:.3f}")
    print(f"model gin {fit_result.gin:.4f}, rt {fit_result.rt:.2f} ohm, output pole pair at "
          f"{fit_result.output.hz / 1e9:.3f} GHz with q {fit_result.output.q:.3f}")
    errors = fit_result.shape_error_db
    print(f"band shapes from 6 to 9 GHz: the main pole pair is within {errors['main']:.2f} dB of GATE, the CDS pole pair "
          f"within {errors['cds']:.2f} dB of the pair's gates over GATE after its move of {100 * fit_result.cds_turn:+.1f} %, "
          f"and the output pole pair within {errors['output']:.2f} dB of what the gain needs beyond them")
    print(f"in-band a1 and a3 over the DC transfers': main {fit_result.main_first:.3f} and {fit_result.main_scale:.3f}, "
          f"CDS {fit_result.cds_first:.3f} and {fit_result.cds_scale:.3f}")
    side = ("2 f1 - f2", "2 f2 - f1")[fit_result.side]
    for name, value in (("main", fit_result.main_im3), ("cds", fit_result.cds_im3)):
        print(f"{name} branch's product at {side}, the worse side: {abs(value):.4g} at "
              f"{math.degrees(cmath.phase(value)):.1f} deg per cubed volt")
    print(f"nf_model_db = {run.nf_db:.3f}")
    print(f"stage1_dc_gain = {fit_result.stage1_dc_gain:.4f}")
    print(f"stage1_ac_gain = {fit_result.stage1_ac_gain:.4f}")
    print(f"stage1_circuit_gain = {fit_result.stage1_circuit_gain:.4f}")
    print(f"stage1_gain_error_pct = {100 * fit_result.stage1_error:.2f}")
    print(f"stage1_lag_deg = {-fit_result.stage1_lag_deg:.2f}")
    print(f"cancelled_ratio = {fit_result.cancelled_ratio:.4f}")
    print(f"residual_ratio = {fit_result.residual_ratio:.4f}")
    print(f"iip3_fit_dbm = {fit_result.iip3_dbm():.3f}")


# Stage 1's DC gain into its in-band load must agree with its own AC gain from N1G and FBI, with
# the load's phase divided out, or the DC transfer does not see the in-band stage. The whole circuit's
# ratio (stage1_circuit_gain) is printed beside it and is not judged here.
AGREEMENT = 0.10


def check(run):
    error = run.result.stage1_error
    if not abs(error) <= AGREEMENT:
        raise BenchError(
            f"stage 1's DC abs(A1) of {run.result.stage1_dc_gain:.3f} is {100 * error:+.1f} % from its AC gain of "
            f"{run.result.stage1_ac_gain:.3f} from N1G and FBI with the load's phase divided out, "
            f"beyond {100 * AGREEMENT:.0f} %")
