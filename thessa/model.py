import bisect
import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import numpy as np

RATE = 256e3
PERIOD = 1 / RATE
MASTER = PERIOD / 4

# clock generator slots from the rising master edge r0 that starts phi1
PHI1_END = MASTER
SAMPLE = MASTER / 2
PHI2_START = 1.5 * MASTER
PHI2E_END = 2.5 * MASTER
PHI2_END = 3 * MASTER
CHOP = 3.5 * MASTER
VREF = 0.4
BOLTZMANN = 1.380649e-23
NOISE_SEED = 7
JITTER_SEED = 11

# instances of cells/sampler.spice and cells/feedback.spice, both sides of each
CAPACITORS = {
    "cs1": ("sampler", ("xcs1p", "xcs1n"), 1),
    "c2": ("sampler", ("xc2p", "xc2p2", "xc2n", "xc2n2"), 2),
    "c3": ("sampler", ("xc3p", "xc3n"), 1),
    "ch1": ("feedback", ("xch1a", "xch1a2", "xch1b", "xch1b2"), 2),
    "ch2": ("feedback", ("xch2a", "xch2b"), 1),
}


class ModelError(ValueError):
    pass


# capacitors from the netlist

class Capacitors(NamedTuple):
    cs1: float
    c2: float
    c3: float
    ch1: float
    ch2: float
    summing: float = 0.0


@dataclass(frozen=True)
class Cmim:
    area: float
    perimeter: float
    tc1: float
    tc2: float
    tnom: float

    def capacitance(self, width, length, temperature):
        """Farads of one cap_cmim, with width and length in metres."""
        width_um, length_um = width * 1e6, length * 1e6
        nominal = self.area * width_um * length_um + self.perimeter * 2 * (width_um + length_um)
        delta = temperature - self.tnom
        return nominal * (1 + self.tc1 * delta + self.tc2 * delta * delta)


def spice_number(text):
    suffixes = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise ModelError(f"not a number: {text!r}")
    return float(match.group(1)) * suffixes.get(match.group(2), 1.0)


def product(text):
    """A kit parameter written as a product of plain numbers, such as 0.9*1.5E-15."""
    value = 1.0
    for factor in text.split("*"):
        value *= spice_number(factor)
    return value


def corner_library(header):
    """The cornerCAP.lib file and section that a signoff header selects."""
    for line in Path(header).read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0].lower() == ".lib" and Path(fields[1]).name.lower() == "cornercap.lib":
            return Path(fields[1]), fields[2]
    raise ModelError(f"{header} selects no section of cornerCAP.lib")


def read_cmim(header):
    """cmim_core's area and perimeter capacitance and temperature coefficients at the header's corner."""
    library, section = corner_library(header)
    lines = library.read_text().splitlines()
    inside = False
    area = None
    model_file = None
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".lib" and len(fields) == 2 and fields[1].lower() == section.lower():
            inside = True
        elif keyword == ".endl" and inside:
            break
        elif inside and keyword == ".param":
            match = re.fullmatch(r"\.param\s+cap_carea\s*=\s*(\S+)", line.strip(), re.IGNORECASE)
            if match:
                area = product(match.group(1))
        elif inside and keyword == ".include":
            model_file = library.parent / fields[1]
    if area is None or model_file is None:
        raise ModelError(f"{library} section {section} sets no cap_carea or includes no model file")

    text = model_file.read_text()
    match = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise ModelError(f"{model_file} has no cmim_core model")
    values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", match.group(1)))
    values = {key.lower(): value for key, value in values.items()}
    try:
        perimeter = spice_number(values["cjsw"])
        tc1 = spice_number(values.get("tc1", "0"))
        tc2 = spice_number(values.get("tc2", "0"))
        tnom = spice_number(values.get("tnom", "27"))
    except KeyError as missing:
        raise ModelError(f"{model_file}: cmim_core has no {missing}") from None
    if values.get("cj", "").lower() != "cap_carea":
        raise ModelError(f"{model_file}: cmim_core's area term is {values.get('cj')!r}, not cap_carea")
    return Cmim(area, perimeter, tc1, tc2, tnom)


def subcircuits(netlist):
    """Lines of each .subckt in a netlist, continuations joined."""
    cells = {}
    name = None
    joined = []
    for line in Path(netlist).read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            name = fields[1].lower()
            cells[name] = []
        elif keyword == ".ends":
            name = None
        elif name is not None:
            cells[name].append(line.split("$")[0].strip())
    return cells


def instance_size(line):
    fields = line.split()
    if len(fields) < 4 or fields[3].lower() != "cap_cmim":
        raise ModelError(f"not a cap_cmim instance: {line!r}")
    parameters = {key.lower(): value for key, value in (field.split("=", 1) for field in fields[4:] if "=" in field)}
    if "m" in parameters:
        raise ModelError(f"cap_cmim with m=: {line!r}")
    try:
        return spice_number(parameters["w"]), spice_number(parameters["l"])
    except KeyError:
        raise ModelError(f"cap_cmim without w or l: {line!r}") from None


def read_capacitors(netlist, header, temperature):
    """Cs1, C2, C3, Ch1 and Ch2 of one side, the mean of both sides, from the netlist's cap_cmim sizes."""
    cmim = read_cmim(header)
    cells = subcircuits(netlist)
    values = {}
    for name, (cell, instances, per_side) in CAPACITORS.items():
        if cell not in cells:
            raise ModelError(f"{netlist} has no subcircuit {cell}")
        lines = {line.split()[0].lower(): line for line in cells[cell] if line}
        total = 0.0
        for instance in instances:
            if instance not in lines:
                raise ModelError(f"{netlist}: {cell} has no instance {instance}")
            width, length = instance_size(lines[instance])
            total += cmim.capacitance(width, length, temperature)
        values[name] = total / (len(instances) / per_side)
    return Capacitors(**values)


# parameters

@dataclass(frozen=True)
class Ota:
    # static transfer, differential: output levels and the input each needs
    output: tuple = (-1.0, 1.0)
    input: tuple = (0.0, 0.0)
    unity_hz: float = math.inf
    bench_load: float = 2e-12
    slew: float = math.inf
    noise_density: float = 0.0
    offset: float = 0.0

    def error(self, vo):
        """Differential input that holds the output at vo, from the static transfer."""
        output, needed = self.output, self.input
        index = bisect.bisect_right(output, vo)
        if index == 0:
            return needed[0]
        if index == len(output):
            return needed[-1]
        low, high = output[index - 1], output[index]
        return needed[index - 1] + (vo - low) * (needed[index] - needed[index - 1]) / (high - low)

    @classmethod
    def linear(cls, gain, swing=0.6, **others):
        return cls(output=(-swing, swing), input=(-swing / gain, swing / gain), **others)


@dataclass(frozen=True)
class Transfer:
    """int2 per phi1 transfer: new state = leak * old + gain * ideal step + injection by chopper edge."""
    gain: float = 1.0
    leak: float = 1.0
    injection_rise: float = 0.0
    injection_fall: float = 0.0


@dataclass(frozen=True)
class Parameters:
    capacitors: Capacitors
    ota: Ota = field(default_factory=Ota)
    int2: Transfer = None
    temperature: float = 27.0
    jitter: float = 0.0
    residual_offset: float = 0.0
    noise: bool = False
    vref: float = VREF

    @classmethod
    def ideal(cls, capacitors=None):
        capacitors = capacitors or Capacitors(1.25e-12, 1e-12, 0.125e-12, 10e-12, 2e-12)
        return cls(capacitors=capacitors._replace(summing=0.0))


class Record(NamedTuple):
    c: np.ndarray
    d: np.ndarray
    y: np.ndarray
    w1: np.ndarray
    w2: np.ndarray


# the modulator, block by block

class Modulator:
    def __init__(self, parameters, c_start=1.0):
        self.p = parameters
        self.caps = parameters.capacitors
        self.c = c_start
        self.w1 = 0.0
        self.w2 = 0.0
        self.vo = 0.0
        self.sample1 = 0.0
        self.sample2 = 0.0
        self.sample3 = 0.0
        self.noise = np.random.default_rng(NOISE_SEED)
        self.kt = BOLTZMANN * (parameters.temperature + 273.15)
        self.vo_decision = 0.0

        # settling per phase: feedback factor and load of the ota
        caps = self.caps
        input2 = caps.c2 + caps.c3 + caps.summing
        input1 = caps.cs1 + caps.summing
        self.beta1 = caps.ch1 / (caps.ch1 + input1)
        self.beta2 = caps.ch2 / (caps.ch2 + input2)
        self.load1 = caps.c2 + caps.ch1 * input1 / (caps.ch1 + input1)
        self.load2 = caps.ch2 * input2 / (caps.ch2 + input2)
        self.ota_sigma1 = self.ota_noise(self.beta1, self.load1)
        self.ota_sigma2 = self.ota_noise(self.beta2, self.load2)

    def kt_c(self, capacitance):
        """Differential kT/C sample of a capacitor pair."""
        if not self.p.noise:
            return 0.0
        return math.sqrt(2 * self.kt / capacitance) * self.noise.standard_normal()

    def ota_noise(self, beta, load):
        ota = self.p.ota
        if ota.noise_density == 0.0 or math.isinf(ota.unity_hz):
            return 0.0
        unity = ota.unity_hz * ota.bench_load / load
        return ota.noise_density * math.sqrt(math.pi / 2 * beta * unity)

    def chopper_in(self, x):
        return self.c * x

    def sampler(self, chopped):
        """phi1: Cs1 takes the chopped input on its bottom plate, top plate at VCM."""
        return chopped + self.kt_c(self.caps.cs1)

    def dac(self, d):
        return self.p.vref * d

    def ota(self, start, target, beta, load, duration=MASTER):
        """Output after duration, from start towards target, slewing first where the step is large."""
        ota = self.p.ota
        step = target - start
        if math.isinf(ota.unity_hz):
            return target
        tau = load / (2 * math.pi * ota.unity_hz * ota.bench_load * beta)
        slew = ota.slew * ota.bench_load / load
        linear_limit = slew * tau
        if abs(step) <= linear_limit:
            left = abs(step) * math.exp(-duration / tau)
        else:
            slewing = (abs(step) - linear_limit) / slew
            if slewing >= duration:
                left = abs(step) - slew * duration
            else:
                left = linear_limit * math.exp(-(duration - slewing) / tau)
        return target - math.copysign(left, step)

    def feedback(self, state, charge, capacitance, inputs, beta, load, sigma, summing):
        """Ch1 or Ch2 in the ota's own frame after a transfer of charge.

        Returns the new capacitor voltage and the ota output. The summing node
        sits at -error(vo) plus the sampled input noise, and the capacitors on
        it keep that voltage's charge off the feedback capacitor: inputs for
        the static error, summing for the noise.
        """
        vo = state + charge / capacitance
        for _ in range(4):
            error = self.p.ota.error(vo) + self.p.ota.offset
            settled = state + (charge - inputs * error) / capacitance
            vo = settled - error

        # a shortfall of the output leaves (1 - beta) of it on the capacitor,
        # and the comparator reads the output half a master period into phi1
        final = self.ota(self.vo, vo, beta, load)
        self.vo_decision = self.ota(self.vo, vo, beta, load, SAMPLE)
        settled -= (vo - final) * (1 - beta)
        if sigma:
            settled -= summing * sigma * self.noise.standard_normal() / capacitance
        return settled, final

    def chopper_ota(self, value):
        return self.c * value

    def phi2(self, d):
        """Cs1 from its sample to the DAC level, into Ch1 through both OTA-side choppers."""
        caps = self.caps
        inputs = caps.cs1 + caps.summing
        transfer = self.sample1 - self.dac(d) + self.p.residual_offset * self.c + self.kt_c(caps.cs1)
        state, self.vo = self.feedback(
            self.chopper_ota(self.w1), caps.cs1 * transfer, caps.ch1, inputs,
            self.beta1, self.load1, self.ota_sigma1, inputs,
        )
        self.w1 = self.chopper_ota(state)

        # C2 takes the ota output and C3 the DAC level while int1 transfers
        self.sample2 = self.vo + self.kt_c(caps.c2)
        self.sample3 = self.dac(d) + self.kt_c(caps.c3)

    def phi1(self):
        """C2 and C3 into Ch2, after the chopper flipped in gap 2, with int2's own transfer where it was measured."""
        caps = self.caps
        charge = -(caps.c2 * self.sample2 - caps.c3 * self.sample3)
        inputs = caps.c2 + caps.c3 + caps.summing
        state = self.chopper_ota(self.w2)
        if self.p.int2 is None:
            state, self.vo = self.feedback(
                state, charge, caps.ch2, inputs, self.beta2, self.load2, self.ota_sigma2, inputs
            )
        else:
            # the measured gain and leak hold the static error, and the
            # injections, measured in baseband, enter the ota frame with c
            transfer = self.p.int2
            injection = self.c * (transfer.injection_rise if self.c > 0 else transfer.injection_fall)
            step = transfer.gain * charge + injection * caps.ch2
            state, self.vo = self.feedback(
                transfer.leak * state, step, caps.ch2, 0.0, self.beta2, self.load2, self.ota_sigma2, inputs
            )
        self.w2 = self.chopper_ota(state)

    def comparator(self, n):
        """Latch edge in phi1: d is the sign of the ota output, which is c times int2's state."""
        return 1.0 if self.vo_decision > 0 else -1.0

    def run(self, signal, cycles):
        """Step the phases for cycles periods; signal(t) is the differential input in V."""
        instants = np.arange(cycles) * PERIOD + SAMPLE
        if self.p.jitter:
            instants = instants + self.p.jitter * np.random.default_rng(JITTER_SEED).standard_normal(cycles)
        inputs = np.broadcast_to(np.asarray(signal(instants), dtype=float), (cycles,))
        if not np.isfinite(inputs).all():
            raise ModelError("the input holds a non-finite sample")

        record = Record(*(np.empty(cycles) for _ in range(5)))
        for n in range(cycles):
            # int2 transfers while Cs1 samples, and the comparator decides as phi1e falls
            self.phi1()
            self.sample1 = self.sampler(self.chopper_in(inputs[n]))
            d = self.comparator(n)

            # int1 transfers with DAC1 at d
            self.phi2(d)
            record.c[n], record.d[n], record.y[n] = self.c, d, self.c * d
            record.w1[n], record.w2[n] = self.w1, self.w2

            # gap 2: both OTA-side choppers flip
            self.c = -self.c
        if not (np.isfinite(record.w1).all() and np.isfinite(record.w2).all()):
            raise ModelError("the model's states are not finite")
        return record


def tone(amplitude, frequency, offset=0.0):
    return lambda time: offset + amplitude * np.sin(2 * np.pi * frequency * time)


def level(value):
    return lambda time: np.full(np.shape(time), value)
