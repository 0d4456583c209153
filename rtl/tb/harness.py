import random

from cocotb.triggers import Timer

from model.div_state import state_word, tspc_states
from model.plant import RATIOS, Controls, Plant

CTRL_ENABLE = 1 << 0
CTRL_START = 1 << 1
CTRL_RELOCK = 1 << 4
CTRL_BAND_OVERRIDE = 1 << 5
CTRL_ICP_OVERRIDE = 1 << 6

ID, CTRL, STATUS, BAND, ICP, COUNT, TRIM = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14, 0x18
STATE_FAILED = 8

SENSE_PS = 20        # wide_clear is read this long before refclk falls
CLEAR_PS = 60        # the detector's flag falls this long after wide_clear rises
DIVCLK_HIGH_PS = 800
SEED = 1
FLAGS = ("vlow", "vhigh")
GUARD_PS = 3         # keeps a divider edge off refclk's falling edge
STROBE_PS = 35       # state capture strobe after its divide-by-two edge
STATE_PS = 40        # captured state bits after the strobe's rise


class Harness:
    """Drives refclk, the divider and the analog flags from the plant, one reference cycle a step."""

    def __init__(self, dut, data, seed=SEED):
        self.dut = dut
        self.plant = Plant(data)
        self.random = random.Random(seed)
        self.period_ps = round(self.plant.period * 1e12)
        self.cycles = 0
        self.apb = {"psel": 0, "penable": 0, "pwrite": 0, "paddr": 0, "pwdata": 0}
        self.carried_falls = []
        self.rst_n = 0
        self.phase_errors = []      # the plant's, one a cycle
        self.watch = None
        self.wide_holding = 0       # set intervals running, which hold the flag through a clear
        self.clear_before = 0       # wide_clear before refclk falls
        for name in ("refclk", "divclk", "div_capture", "wide", "vlow", "vhigh", "rst_n"):
            getattr(dut, name).value = 0
        dut.div_state.value = 0
        self.drive_apb()

    def drive_apb(self):
        for name, value in self.apb.items():
            getattr(self.dut, name).value = value

    def controls(self):
        dut = self.dut
        return Controls(bias_en=int(dut.bias_en.value), pump_en=int(dut.pump_en.value),
                        div_rstb=int(dut.div_rstb.value), band=int(dut.band.value), icp=int(dut.icp.value),
                        nsel=int(dut.nsel.value), preset_en=int(dut.preset_en.value),
                        preset_sel=int(dut.preset_sel.value))

    @property
    def locked(self):
        return int(self.dut.locked.value)

    @property
    def ratio(self):
        return RATIOS[int(self.dut.nsel.value)]

    async def cycle(self):
        """One reference cycle: rising edge at its start, falling edge in its middle."""
        dut = self.dut
        controls = self.controls()
        result = self.plant.cycle(controls)
        self.phase_errors.append(result.phase_error)
        half = self.period_ps // 2

        events = [(0, "refclk", 1), (half - SENSE_PS, "sense", None), (half, "refclk", 0),
                  (half + CLEAR_PS, "clear", None)]
        if result.arming is not None:
            # latched on the falling divide-by-two edge after arming, handed over on the next rising one
            arming, following = result.arming * 1e12, result.next_edge * 1e12
            latch = round((arming + following) / 2) + STROBE_PS
            release = round(following) + STROBE_PS
            if release < self.period_ps:
                state = state_word(tspc_states(self.plant.ratio)[result.arming_phase])
                events += [(latch, "div_capture", 1), (latch + STATE_PS, "div_state", state),
                           (release, "div_capture", 0)]

        # The comparators are asynchronous to refclk, so each changes at a random point of
        # the cycle, never on a clock edge, and reaches the logic in this cycle or the next.
        for name in FLAGS:
            when = self.random.randrange(1, self.period_ps - 1)
            when += when >= half
            events.append((when, name, int(getattr(result, name))))

        # the flag sets at a divider or reference edge plus the threshold, and holds until
        # the logic's clear
        for begin, end in result.wide_sets:
            events.append((round(begin * 1e12), "wide_set", None))
            events.append((round(end * 1e12), "wide_end", None))
        falls, self.carried_falls = self.carried_falls, []
        for rise in result.divclk_rises:
            when = round(rise * 1e12)
            if abs(when - half) < GUARD_PS:
                when = half - GUARD_PS if rise <= self.plant.period / 2 else half + GUARD_PS
            events.append((when, "divclk", 1))
            if when + DIVCLK_HIGH_PS < self.period_ps:
                falls.append(when + DIVCLK_HIGH_PS)
            else:
                self.carried_falls.append(when + DIVCLK_HIGH_PS - self.period_ps)
        events += [(when, "divclk", 0) for when in falls]
        events.sort(key=lambda event: event[0])

        now = 0
        for when, name, value in events:
            if when > now:
                await Timer(when - now, unit="ps")
                now = when
            if name == "sense":
                self.clear_before = int(dut.wide_clear.value)
            elif name == "wide_set":
                self.wide_holding += 1
                dut.wide.value = 1
            elif name == "wide_end":
                self.wide_holding -= 1
            elif name == "clear":
                if int(dut.wide_clear.value) and not self.clear_before and not self.wide_holding:
                    dut.wide.value = 0
            elif name == "refclk" and value == 0:
                dut.refclk.value = 0
                self.drive_apb()
            else:
                getattr(dut, name).value = value
        if self.period_ps > now:
            await Timer(self.period_ps - now, unit="ps")
        self.cycles += 1
        if self.watch is not None:
            self.watch(self)

    async def run(self, cycles):
        for _ in range(cycles):
            await self.cycle()

    async def until(self, condition, limit):
        """Cycles until condition holds, or None after limit cycles."""
        for count in range(limit):
            if condition():
                return count
            await self.cycle()
        return None

    # RESET AND REGISTERS

    async def reset(self, cycles=4):
        self.dut.rst_n.value = 0
        self.plant.reset()
        # the ring starts at a random phase, so the divider's edges fall anywhere in the cycle
        self.plant.half_phase = self.random.random()
        await Timer(1, unit="ps")
        await self.run(cycles)
        self.dut.rst_n.value = 1
        self.released = self.cycles

    async def write(self, address, data):
        self.apb.update(psel=1, penable=0, pwrite=1, paddr=address, pwdata=data)
        await self.cycle()
        self.apb.update(penable=1)
        await self.cycle()
        self.apb.update(psel=0, penable=0, pwrite=0)
        await self.cycle()

    async def read(self, address):
        self.apb.update(psel=1, penable=0, pwrite=0, paddr=address, pwdata=0)
        await self.cycle()
        self.apb.update(penable=1)
        await self.cycle()
        value = int(self.dut.prdata.value)
        self.apb.update(psel=0, penable=0)
        return value
