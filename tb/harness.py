# ============================================================================
# harness.py    RTL driven around the chip model, cycle by cycle
# ============================================================================

import json
import os
import pickle
import random
from pathlib import Path

import cocotb
from cocotb.handle import HierarchyObject
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from hebedge import model

PERIOD_PS   = 50_000
SPI_HALF_PS = 50_000
APERTURE_PS = 1_000       # bus skew and flop aperture taken together at a synchroniser
STATES      = ("idle", "reset", "search", "preset", "restart", "acquire", "locked", "give_up")

# ----------------------------------------------------------------------------
# Register map
# ----------------------------------------------------------------------------

CONTROL     = 0x00
START_CODES = 0x01
START_ZERO  = 0x02
START_HIGH  = 0x03
START_LOW   = 0x04
STATUS      = 0x08
CODES       = 0x09
TRIM_ZERO   = 0x0A
TRIM_HIGH   = 0x0B
TRIM_LOW    = 0x0C
SEQUENCE    = 0x0D

LOCK, REF_LOST, DONE, PASS, FAIL, LIMIT, FREQUENCY, CALIBRATED = (1 << bit for bit in range(8))


def control_word(mode=1, icp=1, search=True, calibrate=True, rerun=False):
    return mode | icp << 1 | int(search) << 3 | int(calibrate) << 4 | int(rerun) << 5


def parameters():
    """The parameters written by the caller for this simulation."""
    path = os.environ.get("HEBEDGE_PARAMETERS")
    if not path:
        raise RuntimeError("HEBEDGE_PARAMETERS is not set")
    with open(path, "rb") as handle:
        return pickle.load(handle)


def record(case, failed, checks, **figures):
    """Append one case's outcome to the results file of the run."""
    path = Path(os.environ["HEBEDGE_RESULTS"])
    with path.open("a") as handle:
        handle.write(json.dumps({"case": case, "checks": checks, "failed": failed, **figures}) + "\n")


class Checks:
    def __init__(self, case, log):
        self.case = case
        self.log = log
        self.count = 0
        self.failed = []

    def check(self, condition, text):
        self.count += 1
        if not condition:
            self.failed.append(text)
            self.log.error("%s: %s", self.case, text)
        return condition

    def close(self, **figures):
        record(self.case, self.failed, self.count, **figures)


# ----------------------------------------------------------------------------
# Calibration replayed in the model
# ----------------------------------------------------------------------------

class Replay:
    """The model's calibration rule fed the imbalances that the RTL counted, window by window.

    Each window's codes from the rule are compared with the RTL's trims in the next cycle. Calibration
    ends after a pass that moves no code or after the model's PASS_LIMIT passes. A load or a core reset
    starts the replay again from the RTL's codes.
    """

    def __init__(self, dut):
        self.dut = dut
        self.windows = 0
        self.passes = 0
        self.mismatches = []
        self.state = None
        self.expected = None
        self.calibrated = False

    def codes(self):
        return tuple(int(getattr(self.dut, name).value) for name in ("trim_zero", "trim_high", "trim_low"))

    def sample(self):
        calibration = self.dut.u_calibration
        codes = self.codes()
        if int(calibration.load.value) or not int(self.dut.core_rst_n.value):
            self.state = None
            self.expected = None
            self.calibrated = False
            return
        if self.expected is not None and codes != self.expected:
            self.mismatches.append((self.windows, codes, self.expected))
        self.expected = None
        if not int(calibration.window_end.value):
            return
        if self.state is None:
            self.state = (list(codes), list(codes), [None] * 3, [False] * 3, [False] * 3)
        current, start, previous, done, flags = self.state
        self.windows += 1
        if not self.calibrated:
            channels = (calibration.u_zero, calibration.u_high, calibration.u_low)
            imbalance = [channel.imbalance.value.to_signed() for channel in channels]
            model.calibration_step(current, previous, imbalance, done, flags)
            if all(done):
                self.passes += 1
                self.calibrated = (self.passes >= model.PASS_LIMIT
                                   or model.calibration_pass_end(current, start, previous, done))
        self.expected = tuple(current)


# ----------------------------------------------------------------------------
# Synchronisers that resolve at random
# ----------------------------------------------------------------------------

def synchronisers(handle):
    """Every instance below `handle` with a clock, a data input and a first stage."""
    for child in handle:
        if not isinstance(child, HierarchyObject):
            continue
        names = {sub._name for sub in child}
        if {"clk", "d", "stage"} <= names:
            yield child
        else:
            yield from synchronisers(child)


class Metastability:
    """Each bit of a synchroniser's input that changed within APERTURE_PS before its clock rise enters the
    first stage as its old or its new value at random, bit by bit, as skew and metastability would leave it."""

    def __init__(self, dut, seed):
        self.random = random.Random(seed)
        self.instances = list(synchronisers(dut))
        self.changes = {}
        self.resolved = 0

    def start(self):
        for instance in self.instances:
            self.changes[instance._path] = (None, 0, 0)
            cocotb.start_soon(self.follow(instance))
            cocotb.start_soon(self.resolve(instance))

    async def follow(self, instance):
        before = int(instance.d.value)
        while True:
            await instance.d.value_change
            after = int(instance.d.value)
            self.changes[instance._path] = (get_sim_time("ps"), before, after)
            before = after

    async def resolve(self, instance):
        while True:
            await instance.clk.rising_edge
            edge = get_sim_time("ps")
            await Timer(1, unit="ps")
            changed_at, before, after = self.changes[instance._path]
            if changed_at is None or not edge - APERTURE_PS <= changed_at <= edge:
                continue
            changed = before ^ after
            chosen = self.random.getrandbits(len(instance.d))
            stage = int(instance.stage.value)
            value = (stage & ~changed) | (((after & chosen) | (before & ~chosen)) & changed)
            instance.stage.value = value
            self.resolved += 1


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

class Bench:
    def __init__(self, dut, chip):
        self.dut = dut
        self.chip = chip
        self.cycles = 0
        self.bb = 0
        self.arm_changes = []
        self.arm_errors = 0
        self.releases = 0
        self.sync = False
        self.sender = None
        self.restarts = []
        self.restart_errors = []
        self.stopped_syncs = 0
        self.miscounted = 0
        self.states = set()
        self.last = None
        self.quiet = 0
        self.tap = None
        self.calibration_gap = None
        self.replay = Replay(dut)

    def level(self, name):
        return int(getattr(self.dut, name).value)

    def controls(self):
        return {
            "band": self.level("band"),
            "trim": (self.level("trim_zero"), self.level("trim_high"), self.level("trim_low")),
            "tap": self.level("tap"),
            "preset": bool(self.level("preset")),
            "pfd_arm": bool(self.level("pfd_arm")),
            "sync": bool(self.level("sync")),
            "icp": self.level("icp"),
            "mode": self.level("mode"),
            "rstb": bool(self.level("rstb")),
        }

    def state(self):
        return STATES[int(self.dut.u_sequencer.state_code.value)]

    async def reset(self):
        dut = self.dut
        for name in ("ref0", "fbclk", "high", "low", "sck", "mosi"):
            getattr(dut, name).value = 0
        dut.bb.value = 0
        dut.csn.value = 1
        dut.rst_n.value = 0
        await Timer(100, unit="ns")
        dut.rst_n.value = 1
        await Timer(10, unit="ns")
        self.arm_changes = [(get_sim_time("ps"), str(self.dut.pfd_arm.value) == "1")]
        cocotb.start_soon(self.watch_arm())

    async def watch_arm(self):
        """Time and level of every pfd_arm change, in ps of simulation."""
        while True:
            await self.dut.pfd_arm.value_change
            self.arm_changes.append((get_sim_time("ps"), str(self.dut.pfd_arm.value) == "1"))

    async def cycle(self):
        """One reference period: controls to the model, its events back to the pins.

        REF0 rises first and the controls are read just after it, because the model applies them from
        that rise.
        """
        dut = self.dut
        present = self.chip.reference_present
        started = get_sim_time("ps")
        if present:
            dut.ref0.value = 1
        await Timer(1, unit="ps")
        controls = self.controls()
        self.settling(controls)
        self.replay.sample()
        loop = self.chip.loop
        origin, closed, running = loop.t, not loop.enabled, loop.divider_running
        observation = self.chip.cycle(controls)
        if self.sender is not None:
            self.restart_check(self.sender, origin, closed, running, observation)
        self.sender = self.state() if controls["sync"] and not self.sync else None
        self.sync = controls["sync"]
        now = 1
        for time, name, level in observation.events:
            if name == "ref0" and level == 1 and time == 0.0:
                continue
            at = min(max(round(time * 1e12), now), PERIOD_PS - 1)
            if at > now:
                await Timer(at - now, unit="ps")
                now = at
            self.apply(name, level)
        await Timer(PERIOD_PS - now, unit="ps")
        self.arm_timing(started, observation)
        self.miscounted += observation.miscounted
        self.cycles += 1
        self.last = (self.state(), controls, observation)
        self.states.add(self.last[0])
        return observation

    def arm_timing(self, started, observation):
        """Count a model release at which pfd_arm was not high from the REF0 rise before the captured one.

        The divider latches the release from pfd_arm one VCO clock after its capture, so pfd_arm must be a
        level settled a whole REF0 period ahead of that capture, and nothing may move it until the release.
        """
        if observation.released_at is None:
            return
        self.releases += 1
        release = started + observation.released_at * 1e12
        since = started + observation.restarted_at * 1e12 - PERIOD_PS
        changes = [(t, high) for t, high in self.arm_changes if t <= release]
        if not changes or not changes[-1][1] or changes[-1][0] > since:
            self.arm_errors += 1

    def restart_check(self, sender, origin, closed, running, observation):
        """One restart, sent by a sync rise in state `sender` and taken at the REF0 rise at `origin`.

        The PFD must be closed when the divider captures the restart and open at the divider's release of
        that restart, in the same cycle. A PFD left open from before pumps REFM edge 0 against no DIV edge.
        A sync that meets a stopped divider, as a stalled one, restarts nothing and is only counted.
        """
        loop = self.chip.loop
        if not running:
            self.stopped_syncs += 1
            return
        self.restarts.append(sender)
        if loop.restarted_at != origin:
            error = "no restart taken by the divider"
        elif not closed:
            error = "PFD open at the capture"
        elif observation.released_at is None or observation.restarted_at != 0:
            error = "PFD not released in the restart's cycle"
        elif loop.released_at != loop.release_instant:
            error = "PFD released away from the divider's release"
        else:
            return
        self.restart_errors.append(f"cycle {self.cycles} after a sync from {sender}: {error}")

    def settling(self, controls):
        """Cycles since the last preset or tap change, kept at their least over cycles that a window counts."""
        changed = controls["preset"] or controls["tap"] != self.tap
        self.quiet = 0 if changed else self.quiet + 1
        self.tap = controls["tap"]
        calibration = self.dut.u_calibration
        if int(calibration.run.value) and int(calibration.settle.value) == 0:
            gap = self.quiet if self.calibration_gap is None else min(self.calibration_gap, self.quiet)
            self.calibration_gap = gap

    def apply(self, name, level):
        if name.startswith("bb"):
            index = int(name[2:])
            self.bb = (self.bb | 1 << index) if level else (self.bb & ~(1 << index))
            self.dut.bb.value = self.bb
        else:
            getattr(self.dut, name).value = level

    async def run(self, cycles, until=None):
        """Run at most `cycles` periods, or until `until(bench)` holds; the count run, or None."""
        for count in range(1, cycles + 1):
            await self.cycle()
            if until and until(self):
                return count
        return None

    def locked(self):
        return self.level("lock") == 1

    def watch(self):
        """Forget the states seen so far."""
        self.states = set()

    # ------------------------------------------------------------------------
    # SPI, mode 0, sixteen bits a frame
    # ------------------------------------------------------------------------

    async def frame(self, word):
        dut = self.dut
        dut.csn.value = 0
        await Timer(SPI_HALF_PS, unit="ps")
        read = 0
        for bit in range(15, -1, -1):
            dut.mosi.value = (word >> bit) & 1
            await Timer(SPI_HALF_PS, unit="ps")
            dut.sck.value = 1
            read = (read << 1) | int(dut.miso.value)
            await Timer(SPI_HALF_PS, unit="ps")
            dut.sck.value = 0
        await Timer(SPI_HALF_PS, unit="ps")
        dut.csn.value = 1
        await Timer(SPI_HALF_PS, unit="ps")
        return read & 0xFF

    async def write(self, address, data):
        await self.frame(0x8000 | address << 8 | data)

    async def read(self, address):
        return await self.frame(address << 8)

    async def status(self):
        """STATUS over SPI, a reference cycle on, since the REF0 status register takes the flags a cycle late."""
        await self.run(1)
        return await self.read(STATUS)
