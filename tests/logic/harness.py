import json
import os
from dataclasses import dataclass
from pathlib import Path

from cocotb.triggers import ClockCycles, ReadWrite, RisingEdge

from waiquad import model

PERIOD_PS = 4000
TIME_BITS = 14
EDGES = 32
OUTPUTS = ("en_bias", "en_cp", "en_vco", "en_pre", "fast", "sel", "band", "code", "fs", "m3", "m2",
           "div", "pfd_rst", "gate", "locked", "cal_fail")

COMPARATORS = ("above", "below", "outside")
TRACK_LIMIT = 0x80  # register 5

# STATUS REGISTER
LOCKED, CAL_FAIL, BUSY, BAD_MODULUS = 0x01, 0x02, 0x04, 0x08


class BenchError(RuntimeError):
    pass


def params_path(corner):
    folder = os.environ.get("WAIQUAD_PARAMS_DIR")
    if not folder:
        raise BenchError("WAIQUAD_PARAMS_DIR is not set")
    path = Path(folder) / f"params_{corner}.json"
    if not path.is_file():
        raise BenchError(f"no parameter file {path}")
    return path


def load_params(corner, scale=1.0, tap_scale=1.0):
    """Parameters of a corner as a dict, with every band's frequency scaled and the taps pulled
    towards the centre tap by tap_scale."""
    data = json.loads(params_path(corner).read_text())
    if scale != 1.0:
        for band in data["bands"]:
            band["freq_hz"] = [f * scale for f in band["freq_hz"]]
    if tap_scale != 1.0:
        taps = data["preset"]["taps_v"]
        centre = taps[model.SEARCH_SEL]
        data["preset"]["taps_v"] = [centre + (v - centre) * tap_scale for v in taps]
    data["source"] += f" (frequencies x {scale}, tap spread x {tap_scale}, logic bench)"
    return data


def record(name, **values):
    """Append one case's figures to the results file the runner reads."""
    path = os.environ.get("WAIQUAD_LOGIC_RESULTS")
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps({"case": name, **values}) + "\n")


def pack(times_ps):
    value = 0
    for i, t in enumerate(times_ps):
        value |= t << (TIME_BITS * i)
    return value


@dataclass
class Sample:
    cycle: int
    controls: model.Controls
    locked: int
    frequency_hz: float
    clk_out_running: bool
    outside: int
    state: int


@dataclass
class SteadySample:
    cycle: int
    outputs: dict
    state: int


class Loop:
    """The control logic closed around the model's plant, one reference period a step."""

    def __init__(self, dut, params, seed=1):
        self.dut = dut
        self.params = model.Parameters(params)
        self.plant = model.Plant(self.params, seed=seed)
        self.cycle = 0
        self.history = []
        self.pending_write = None
        self.writing = False
        self.observers = []  # called with every sample
        self.drop_every = None  # hide one fdiv rise from the logic every this many cycles
        self.stopped = set()  # "fdiv" or "ck4": no edges of that clock reach the logic
        self.steady_history = []

    # Edges of one period

    def _load(self, result):
        dut = self.dut
        rises = [min(int(round(t * 1e12)), PERIOD_PS - 1) for t in result.ck4_rise]
        if len(rises) > EDGES or len(result.fdiv_rise) > EDGES or len(result.fdiv_fall) > EDGES:
            raise BenchError(f"more than {EDGES} edges in cycle {self.cycle}")
        if rises:
            half = int(round(2e12 / result.frequency_hz))
            falls = [r + min(half, (after - r) // 2) for r, after in zip(rises, rises[1:] + [1 << 30])]
        else:
            falls = []
        fdiv_rise = [min(int(round(t * 1e12)), PERIOD_PS - 1) for t in result.fdiv_rise]
        if self.drop_every and self.cycle % self.drop_every == 0:
            fdiv_rise = fdiv_rise[1:]
        fdiv_fall = [min(int(round(t * 1e12)), PERIOD_PS - 1) for t in result.fdiv_fall]
        if "ck4" in self.stopped:
            rises, falls = [], []
        if "fdiv" in self.stopped:
            fdiv_rise, fdiv_fall = [], []
        dut.ck4_rise.value = pack(rises)
        dut.ck4_fall.value = pack(falls)
        dut.fdiv_rise.value = pack(fdiv_rise)
        dut.fdiv_fall.value = pack(fdiv_fall)
        dut.ck4_rises.value = len(rises)
        dut.ck4_falls.value = len(falls)
        dut.fdiv_rises.value = len(fdiv_rise)
        dut.fdiv_falls.value = len(fdiv_fall)
        dut.load.value = int(dut.load.value) ^ 1

    def outputs(self):
        values = {}
        for name in OUTPUTS:
            handle = getattr(self.dut, name).value
            if not handle.is_resolvable:
                raise BenchError(f"{name} is {handle} in cycle {self.cycle}")
            values[name] = int(handle)
        return values

    def controls(self, values):
        n = model.modulus(values["m3"], values["m2"], values["div"])
        return model.Controls(en_bias=values["en_bias"], en_cp=values["en_cp"], en_vco=values["en_vco"],
                              en_pre=values["en_pre"], fast=values["fast"], sel=values["sel"],
                              band=values["band"], code=values["code"], fs=values["fs"], n=n,
                              pfd_rst=values["pfd_rst"],
                              gate=values["gate"])

    async def step(self):
        dut = self.dut
        await RisingEdge(dut.ref_clk)
        await ReadWrite()
        values = self.outputs()
        controls = self.controls(values)
        state = self.state()

        # vcmp latches vz at this edge, and the logic reads it at the next
        for name, value in self.plant.comparators().items():
            getattr(dut, name).value = value
        result = self.plant.cycle(controls)
        self._load(result)

        if self.writing:
            dut.write.value = 0
            self.writing = False
        if self.pending_write is not None:
            address, data = self.pending_write
            dut.addr.value = address
            dut.wdata.value = data
            dut.write.value = 1
            self.pending_write = None
            self.writing = True

        sample = Sample(self.cycle, controls, values["locked"], float(result.frequency_hz),
                        bool(result.clk_out_running), int(dut.outside.value), state)
        self.history.append(sample)
        for observer in self.observers:
            observer(sample)
        self.cycle += 1
        return sample

    async def run(self, cycles, until=None):
        """Step up to cycles periods; stop early at the first sample for which until is true."""
        for _ in range(cycles):
            sample = await self.step()
            if until is not None and until(sample):
                return sample
        return None

    # Steady mode

    def steady_outputs(self):
        values = self.outputs()
        values["track_limit"] = self.internal("track_limit")  # register 5, bit 7
        return values

    async def steady(self, cycles, comparators_of, every=256):
        """Hold the loop locked for cycles reference periods with the harness's own fdiv, setting
        the comparators from comparators_of(cycle, outputs) before every chunk of every cycles,
        then place the edge-by-edge plant in lock again at the controls reached. A chunk's sample
        holds the outputs after its last edge, numbered as Sample.cycle is."""
        dut = self.dut
        if self.pending_write is not None or self.writing:
            raise BenchError("a register write is under way at the start of steady mode")
        dut.steady.value = 1
        try:
            outputs = self.steady_outputs()
            left = cycles
            while left > 0:
                chunk = min(every, left)
                wanted = comparators_of(self.cycle, dict(outputs))
                if set(wanted) != set(COMPARATORS):
                    raise BenchError(f"comparators_of gave {sorted(wanted)}, not {list(COMPARATORS)}")
                for name in COMPARATORS:
                    getattr(dut, name).value = int(bool(wanted[name]))
                await ClockCycles(dut.ref_clk, chunk)
                await ReadWrite()
                self.cycle += chunk
                left -= chunk
                outputs = self.steady_outputs()
                self.steady_history.append(SteadySample(self.cycle - 1, dict(outputs), self.state()))
        finally:
            dut.steady.value = 0
        plant = self.plant
        try:
            plant.place_in_lock(self.controls(outputs), 0.0)
        except model.ModelError as error:
            raise BenchError(f"the plant cannot lock where steady mode ended, cycle {self.cycle}: {error}") from None
        # The placed rise can fall a rounding error before the reference edge, inside the half
        # period the plant has already run, and the logic would then miss it
        if plant.next_rise is None and not plant.carried["rise"]:
            plant.carried["rise"].append(plant.period)
        for name, value in self.plant.comparators().items():
            getattr(dut, name).value = value

    async def reset(self, cycles=4):
        self.dut.rst_n.value = 0
        self.dut.write.value = 0
        self.dut.addr.value = 0
        self.dut.wdata.value = 0
        await self.run(cycles)
        self.dut.rst_n.value = 1

    def write_now(self, address, data):
        """Register write that the logic takes at the next reference edge, for an observer that
        must hit one exact cycle."""
        if self.pending_write is not None or self.writing:
            raise BenchError("a write is already under way")
        self.dut.addr.value = address
        self.dut.wdata.value = data
        self.dut.write.value = 1
        self.writing = True

    def write(self, address, data):
        """Register write in the next reference period."""
        if self.pending_write is not None:
            raise BenchError("a write is already pending")
        self.pending_write = (address, data)

    async def read(self, address):
        self.dut.addr.value = address
        await self.step()
        value = self.dut.rdata.value
        if not value.is_resolvable:
            raise BenchError(f"register {address} reads {value}")
        return int(value)

    # Internal state of the logic

    def internal(self, name):
        value = getattr(self.dut.dut, name).value
        if not value.is_resolvable:
            raise BenchError(f"{name} is {value}")
        return int(value)

    def state(self):
        return self.internal("state")


# STATE CODES OF ctrl
STATES = ("BIAS", "WAIT", "COARSE", "PRESET", "SEARCH", "TRIM", "TRIM_CODE", "FINE", "CLOSE", "ACQUIRE",
          "LOCKED", "LOSS")
STATE = {name: index for index, name in enumerate(STATES)}
