"""Loop harness around the control logic"""

import ctypes
import json
import logging
import os
import sys

import cocotb
from cocotb.clock import Clock
from cocotb.task import bridge, resume
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, Event, First, Timer
from cocotbext.apb import ApbBus, ApbMaster

from measure import highest_accepted, lowest_accepted

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from model.dll import Dll, load_params  # noqa: E402

# register map
CTRL, STATUS, BAND, PHASE, LOCK_CFG, ID, PCLK_FREQ = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14, 0x18
EN, CAL_START, MANUAL_BAND, HOLD = 1, 2, 4, 8
LOCKED, CAL_BUSY, CAL_DONE, CAL_FAIL, FALSE_LOCK, REF_PRESENT = 1, 2, 4, 8, 16, 1 << 11
ID_VALUE = 0x444C4C01

# reasons
NO_REF, BELOW_RANGE, ABOVE_RANGE, NO_BAND, VHI_TIMEOUT, NO_LOCK = 1, 2, 3, 4, 5, 6

# driver return codes
DLL_OK, DLL_ERR_ARG, DLL_ERR_TIMEOUT, DLL_ERR_FAIL = 0, -1, -2, -3

FS_PER_S = 1e15


def reason_of(status):
    return (status >> 5) & 7


def band_of(status):
    return (status >> 8) & 7


def record(case, **figures):
    """Append one case's figures to the file that the runner reads."""
    path = os.environ["LOGIC_FIGURES"]
    with open(path, "a") as out:
        out.write(json.dumps({"case": case, **figures}) + "\n")


def params_path():
    return os.environ["LOGIC_PARAMS"]


class StaticLine:
    """Line stand-in for the logic's own cases: short while clamped in bands up to short_band."""

    def __init__(self, short_band, fin_hz):
        self.short_band = short_band
        self.fin_hz = fin_hz
        self.vctl_v = 0.0
        self.delay_s = 0.5 / fin_hz
        self.error_s = 0.0
        self.harm = (0, 0, 0)
        self.short = 0
        self.at_lo = 0
        self.at_hi = 0

    def step(self, ctl_reset, band):
        self.short = 1 if ctl_reset and band <= self.short_band else 0

    def set_frequency(self, fin_hz):
        self.fin_hz = fin_hz
        self.delay_s = 0.5 / fin_hz

    def set_temperature(self, temp_c):
        pass


class Reference:
    """Reference clock, divide-by-8 logic clock and the line model, one reference cycle a step."""

    def __init__(self, dut, line, fin_hz, running=True):
        self.dut = dut
        self.line = line
        self.fin_hz = fin_hz
        self.running = running
        self.started = Event()
        self.divider = 0
        self.forced = {}
        self.window_flags = (0, 0)
        self.last_flags = None
        self.level = 0
        dut.clk_logic.value = 0
        self._drive(line)
        self.task = cocotb.start_soon(self._run())

    def start(self):
        self.running = True
        self.started.set()

    def stop(self):
        self.running = False
        self.started.clear()

    def set_frequency(self, fin_hz):
        self.fin_hz = fin_hz
        self.line.set_frequency(fin_hz)

    def replace_line(self, line):
        self.line = line
        self._drive(line)

    def _drive(self, line):
        harm = self.forced.get("harm", line.harm)
        short = self.forced.get("short", line.short)
        at_lo, at_hi = self.forced.get("window", self.window_flags)
        flags = (int(harm[0]) | int(harm[1]) << 1 | int(harm[2]) << 2, int(short), int(at_lo),
                 int(at_hi))
        if flags != self.last_flags:
            self.dut.harm.value = flags[0]
            self.dut.short_flag.value = flags[1]
            self.dut.at_lo.value = flags[2]
            self.dut.at_hi.value = flags[3]
            self.last_flags = flags

    async def _run(self):
        dut = self.dut
        while True:
            if not self.running:
                await self.started.wait()
                continue
            period_fs = round(FS_PER_S / self.fin_hz)
            half_fs = period_fs // 2

            # step the line on the reference edge and drive the tap flops
            self.line.step(int(dut.ctl_reset.value), int(dut.band.value))
            self._drive(self.line)

            # the divider's edges come half a reference period later
            if int(dut.div_rst_n.value) == 1:
                self.divider = (self.divider + 1) % 8
            else:
                self.divider = 1
            edge = self.divider in (0, 4) and int(dut.div_rst_n.value) == 1
            if edge:
                await Timer(half_fs, unit="fs")
                rising = self.divider == 0
                self.level = 1 if rising else 0
                dut.clk_logic.value = self.level
                if rising:
                    # the window comparators sample vctl on the logic clock
                    self.window_flags = (int(self.line.at_lo), int(self.line.at_hi))
                await Timer(period_fs - half_fs, unit="fs")
            else:
                if int(dut.div_rst_n.value) == 0 and self.level == 1:
                    self.level = 0
                    dut.clk_logic.value = 0
                await Timer(period_fs, unit="fs")


class Apb:
    """APB master on pclk."""

    def __init__(self, dut, seed):
        logging.getLogger("cocotb.apb_host").setLevel(logging.WARNING)
        self.master = ApbMaster(ApbBus.from_entity(dut), dut.pclk, seednum=seed)
        self.master.return_int = True
        self.master.log.setLevel(logging.WARNING)

    async def read(self, offset):
        return await self.master.read(offset)

    async def write(self, offset, value):
        await self.master.write(offset, value)


class Driver:
    """The C driver, loaded with ctypes, whose register accesses become APB cycles."""

    READ = ctypes.CFUNCTYPE(ctypes.c_uint32, ctypes.c_uint32)
    WRITE = ctypes.CFUNCTYPE(None, ctypes.c_uint32, ctypes.c_uint32)

    class Bus(ctypes.Structure):
        pass

    Bus._fields_ = [("read32", READ), ("write32", WRITE)]

    def __init__(self, apb):
        self.lib = ctypes.CDLL(os.environ["LOGIC_DRIVER"])
        self.errors = []
        self.accesses = 0

        @resume
        async def read32(offset):
            return await apb.read(offset)

        @resume
        async def write32(offset, value):
            await apb.write(offset, value)

        # ctypes swallows exceptions in callbacks, so keep them for the case to raise
        def read_callback(offset):
            self.accesses += 1
            try:
                return read32(offset)
            except Exception as error:  # noqa: BLE001
                self.errors.append(error)
                return 0

        def write_callback(offset, value):
            self.accesses += 1
            try:
                write32(offset, value)
            except Exception as error:  # noqa: BLE001
                self.errors.append(error)

        self._read = self.READ(read_callback)
        self._write = self.WRITE(write_callback)
        self.bus = self.Bus(self._read, self._write)
        for name in ("dll_enable", "dll_disable", "dll_calibrate", "dll_set_phase",
                     "dll_set_manual_band", "dll_clear_manual_band", "dll_read_status",
                     "dll_ref_present"):
            getattr(self.lib, name).restype = ctypes.c_int

    def check(self):
        if self.errors:
            raise AssertionError(f"register access failed: {self.errors[0]!r}")

    # blocking calls, made inside a bridge function
    def enable(self, pclk_hz):
        return self.lib.dll_enable(ctypes.byref(self.bus), ctypes.c_uint32(int(pclk_hz)))

    def calibrate(self, polls):
        reason = ctypes.c_uint(0)
        code = self.lib.dll_calibrate(ctypes.byref(self.bus), ctypes.c_uint(polls),
                                      ctypes.byref(reason))
        return code, reason.value

    def set_phase(self, code):
        return self.lib.dll_set_phase(ctypes.byref(self.bus), ctypes.c_uint(code))

    def set_manual_band(self, band):
        return self.lib.dll_set_manual_band(ctypes.byref(self.bus), ctypes.c_uint(band))

    def clear_manual_band(self):
        return self.lib.dll_clear_manual_band(ctypes.byref(self.bus))

    def ref_present(self):
        present = ctypes.c_int(-1)
        code = self.lib.dll_ref_present(ctypes.byref(self.bus), ctypes.byref(present))
        return code, present.value


def driver_accepts_pclk(pclk_hz):
    """True when the driver's dll_enable takes this APB clock, asked on a bus that keeps nothing."""
    lib = ctypes.CDLL(os.environ["LOGIC_DRIVER"])
    lib.dll_enable.restype = ctypes.c_int
    quiet = Driver.Bus(Driver.READ(lambda offset: 0), Driver.WRITE(lambda offset, value: None))
    return lib.dll_enable(ctypes.byref(quiet), ctypes.c_uint32(int(pclk_hz))) == DLL_OK


def accepted_pclk_range():
    """Lowest and highest APB clock in Hz that dll_enable takes, by bisection on the driver."""
    lowest = lowest_accepted(driver_accepts_pclk, 1, 50_000_000)
    highest = highest_accepted(driver_accepts_pclk, 50_000_000, 1_000_000_000)
    return lowest, highest


class Watch:
    """Records the times at which register-block status bits change."""

    def __init__(self, dut):
        self.dut = dut
        self.events = []
        self.task = cocotb.start_soon(self._run())

    def _bits(self):
        registers = self.dut.registers
        return (int(registers.locked.value), int(registers.false_lock.value),
                int(registers.cal_fail.value))

    async def _run(self):
        registers = self.dut.registers
        previous = self._bits()
        self.events.append((get_sim_time("ns"), previous))
        while True:
            await First(registers.locked.value_change, registers.false_lock.value_change,
                        registers.cal_fail.value_change)
            now = self._bits()
            if now != previous:
                self.events.append((get_sim_time("ns"), now))
                previous = now

    def ever_locked(self, since_ns=0.0):
        return any(bits[0] for time, bits in self.events if time >= since_ns)

    def first_lock_ns(self, since_ns=0.0):
        for time, bits in self.events:
            if time >= since_ns and bits[0]:
                return time
        return None

    def stop(self):
        self.task.kill()


class Bench:
    """One DUT set-up: APB clock, reset, reference, APB master and driver.

    pclk_hz is the APB clock that the driver is told. The clock itself runs
    pclk_offset faster (0.01 is 1% fast, -0.01 is 1% slow).
    """

    def __init__(self, dut, pclk_hz=50e6, seed=1, pclk_offset=0.0):
        self.dut = dut
        self.pclk_hz = pclk_hz
        self.pclk_offset = pclk_offset
        self.seed = seed
        self.reference = None
        self.clock = None

    async def start(self, line, fin_hz, reference_running=True):
        dut = self.dut
        period_fs = 2 * round(FS_PER_S / (2 * self.pclk_hz * (1 + self.pclk_offset)))
        self.clock = Clock(dut.pclk, period_fs, unit="fs")
        self.clock.start()
        dut.presetn.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        await Timer(1, unit="ns")
        self.reference = Reference(dut, line, fin_hz, running=reference_running)
        self.apb = Apb(dut, self.seed)
        self.driver = Driver(self.apb)
        await ClockCycles(dut.pclk, 4)
        dut.presetn.value = 1
        await ClockCycles(dut.pclk, 4)

    def stop(self):
        self.reference.task.kill()
        self.apb.master._run_coroutine_obj.kill()
        self.clock.stop()

    async def wait_ns(self, time_ns):
        await Timer(round(time_ns * 1000), unit="ps")

    def now_ns(self):
        return get_sim_time("ns")


def model_line(fin_hz, vctl_v=None, temp_c=None):
    params = load_params(params_path())
    start_v = params["vlo_v"] if vctl_v is None else vctl_v
    return Dll(params, fin_hz, start_v, temp_c), params

