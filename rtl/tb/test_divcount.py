import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model import capture
from model.div_state import decode, state_word, tspc_states

DIVIDER_DELAYS_S = (77.4e-12, 102.6e-12, 139.1e-12)  # ff, tt and ss
DIVCLK_HIGH_PS = 800
STROBE_PS = 35       # strobe after its divide-by-two edge
STATE_PS = 40        # captured state bits after the strobe's rise
SAMPLE_PS = 100      # delta read after refclk's rise
LATENCY = 3          # refclk rises from a capture's cycle to its delta


def events(train, cycles):
    """(time in ps, signal, value) for refclk, divclk, the strobe and the state bits."""
    period = capture.REFERENCE_PERIOD_S
    stop = cycles * period
    schedule = []
    for cycle in range(cycles):
        schedule += [(round(cycle * period * 1e12), "refclk", 1), (round((cycle + 0.5) * period * 1e12), "refclk", 0)]
    for rise in train.divider_rises(stop):
        schedule += [(round(rise * 1e12), "divclk", 1), (round(rise * 1e12) + DIVCLK_HIGH_PS, "divclk", 0)]
    states = [state_word(state) for state in tspc_states(train.ratio)]
    for fall in capture.falls(cycles):
        edges = train.edges(fall + 2 * train.period_s)
        arming = edges[edges > fall][0]
        latch = round((arming + train.period_s / 2) * 1e12) + STROBE_PS
        schedule += [(latch, "capture", 1), (latch + STATE_PS, "div_state", states[capture.phase_after(train, arming)]),
                     (round((arming + train.period_s) * 1e12) + STROBE_PS, "capture", 0)]
    return sorted(schedule, key=lambda event: event[0])


async def window_count(dut, train):
    """The logic's divide-by-two edges between the two window ends."""
    cycles = capture.LEAD_CYCLES + capture.WINDOW_CYCLES + LATENCY + 2
    for name in ("refclk", "divclk", "capture", "div_state"):
        getattr(dut, name).value = 0
    dut.ratio.value = train.ratio
    dut.rst_n.value = 0
    await Timer(100, unit="ps")
    dut.rst_n.value = 1

    deltas = {}
    now = 100
    schedule = events(train, cycles)
    reads = [(round(cycle * capture.REFERENCE_PERIOD_S * 1e12) + SAMPLE_PS, "read", cycle) for cycle in range(cycles)]
    for when, name, value in sorted(schedule + reads, key=lambda event: event[0]):
        if when > now:
            await Timer(when - now, unit="ps")
            now = when
        if name == "read":
            deltas[value] = int(dut.delta.value)
        else:
            getattr(dut, name).value = value
    first = capture.LEAD_CYCLES + 1 + LATENCY
    return sum(deltas[cycle] for cycle in range(first, first + capture.WINDOW_CYCLES))


@cocotb.test()
async def count_holds_at_every_window_end_phase(dut):
    """N = 16, 18 and 20 with the divider edge at 16 sub-cycle phases at both window ends:
    the count stays within one divide-by-two cycle of the count of the edges themselves."""
    measured, expected, labels = [], [], []
    for ratio in (8, 9, 10):
        for start_phase in range(capture.SUBPHASES):
            end_phase = (7 * start_phase + 3) % capture.SUBPHASES
            delay = DIVIDER_DELAYS_S[start_phase % len(DIVIDER_DELAYS_S)]
            train = capture.window_train(ratio, start_phase, end_phase, delay)
            ends = capture.falls(capture.LEAD_CYCLES + capture.WINDOW_CYCLES + 1)
            expected.append(capture.python_count(train, ends[capture.LEAD_CYCLES], ends[-1]))
            measured.append(await window_count(dut, train))
            labels.append(f"N = {2 * ratio}, phases {start_phase} and {end_phase}")
    misses = capture.window_misses(measured, expected)
    assert not misses, "; ".join(f"{labels[index]}: {got} against {want}" for index, got, want in misses)


async def strobe(dut, word):
    """One capture of a state word, away from refclk's edges, then four reference cycles."""
    await FallingEdge(dut.refclk)
    await Timer(300, unit="ps")
    dut.capture.value = 1
    dut.div_state.value = word
    await Timer(300, unit="ps")
    dut.capture.value = 0
    total = 0
    for _ in range(4):
        await RisingEdge(dut.refclk)
        await Timer(SAMPLE_PS, unit="ps")
        total += int(dut.delta.value)
    return total % 64


@cocotb.test()
async def every_state_decodes_or_clamps(dut):
    """Each of the 16 state words against phase 0: its place in the TSPC sequence, or the
    ratio less one for a word that the ratio never reaches."""
    cocotb.start_soon(Clock(dut.refclk, round(capture.REFERENCE_PERIOD_S * 1e12), unit="ps").start())
    dut.divclk.value = 0
    dut.capture.value = 0
    misses = []
    for ratio in (8, 9, 10):
        dut.ratio.value = ratio
        dut.rst_n.value = 0
        await Timer(1000, unit="ps")
        dut.rst_n.value = 1
        zero = state_word(tspc_states(ratio)[0])
        for word in range(16):
            await strobe(dut, zero)
            phase = decode(word, ratio)
            expected = ratio - 1 if phase is None else phase
            got = await strobe(dut, word)
            if got != expected:
                misses.append(f"N = {2 * ratio}, state {word:04b}: {got} against {expected}")
    assert not misses, "; ".join(misses)
