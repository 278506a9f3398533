# ==============================================================================
# loop_filter_tb.py   cocotb tests of loop_filter against the reference
# ==============================================================================

import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

from reference import INTEG_MAX, LoopFilter, clean_code, decode, held

RESET_CODE = 512
NOMINAL = (48, 4, 45, 9, 6)


def known(signal) -> int:
    value = signal.value
    assert value.is_resolvable, f"{signal._name} is unknown: {value}"
    return int(value)


def apply(dut, word, sign, gains, close=1, hold=0, freeze=0, load=0, load_code=0, dither=0):
    kp_mant, kp_shift, ki_mant, ki_shift, lock_point = gains
    dut.tdc_q.value = word
    dut.tdc_sign.value = sign
    dut.kp_mant.value = kp_mant
    dut.kp_shift.value = kp_shift
    dut.ki_mant.value = ki_mant
    dut.ki_shift.value = ki_shift
    dut.lock_point.value = lock_point
    dut.close.value = close
    dut.hold.value = hold
    dut.freeze.value = freeze
    dut.load.value = load
    dut.load_code.value = load_code
    dut.dither.value = dither & 0xFFFF
    dut.hold_now.value = 0


def check(dut, model, label):
    got = (known(dut.fine), known(dut.integ), known(dut.fine_hold), known(dut.code),
           known(dut.code_sign), known(dut.residue))
    want = (model.fine, model.integ, held(model.integ), model.code, model.sign, model.residue)
    assert got == want, f"{label}: (fine, integ, fine_hold, code, sign, residue) {got} != {want}"


async def start(dut, gains=NOMINAL):
    """Reset with the given gains, and return the reference started the same way."""
    apply(dut, clean_code(gains[4]), 0, gains, close=0)
    dut.rst_n.value = 0
    Clock(dut.clk, 10, unit="ns").start()
    await Timer(23, unit="ns")
    assert known(dut.fine) == RESET_CODE
    assert known(dut.integ) == RESET_CODE << 10
    dut.rst_n.value = 1
    await RisingEdge(dut.clk)
    await Timer(1, unit="ns")
    return LoopFilter(RESET_CODE, gains)


async def cycle(dut, model, word, sign, gains, label, **controls):
    """Drive one reading after a rising edge and check the state after the next one."""
    apply(dut, word, sign, gains, **controls)
    model.step(word, sign, gains, **controls)
    await RisingEdge(dut.clk)
    await Timer(1, unit="ns")
    check(dut, model, label)


# ------------------------------------------------------------------------------
# Decode
# ------------------------------------------------------------------------------
@cocotb.test()
async def decode_clean_and_bubbles(dut):
    model = await start(dut)

    for count in range(13):
        await cycle(dut, model, clean_code(count), 0, NOMINAL, f"clean {count}", close=0)
        assert known(dut.code) == count

    # One flipped bit moves the code by one at most, and not at all away from the edge
    for count in range(13):
        for bit in range(12):
            word = clean_code(count) ^ (1 << bit)
            await cycle(dut, model, word, 0, NOMINAL, f"bubble {count}/{bit}", close=0)
            got = known(dut.code)
            assert got == decode(word)
            assert abs(got - count) <= 1, f"code {count} bit {bit} decoded as {got}"
            if bit not in (count - 2, count - 1, count, count + 1):
                assert got == count, f"code {count} bit {bit} decoded as {got}"


# ------------------------------------------------------------------------------
# Error sign
# ------------------------------------------------------------------------------
@cocotb.test()
async def error_sign(dut):
    # Kp = 4 and Ki = 1/4 fine steps per code, lock point 6
    gains = (32, 3, 32, 7, 6)
    model = await start(dut, gains)

    # One code late: P = 6 steps and I grows by 3/8 a cycle
    fines = []
    for n in range(3):
        await cycle(dut, model, clean_code(7), 0, gains, f"late {n}")
        fines.append(known(dut.fine))
    assert fines == [518, 518, 519]
    assert known(dut.integ) == (512 << 10) + 3 * 384

    # A late divider raises the code, an early one lowers it
    cases = [
        ("late in range", clean_code(10), 0, +1),
        ("early in range", clean_code(2), 0, -1),
        ("bin above threshold", clean_code(6), 0, +1),
        ("bin below threshold", clean_code(5), 0, -1),
        ("late beyond range", clean_code(12), 1, +1),
        ("early beyond range", clean_code(0), 0, -1),
        ("sign alone late", clean_code(0), 1, +1),
        ("sign alone early", clean_code(12), 0, -1),
    ]
    for label, word, sign, direction in cases:
        await cycle(dut, model, word, sign, gains, label, load=1, load_code=600)
        await cycle(dut, model, word, sign, gains, label)
        step = known(dut.fine) - 600
        assert step * direction > 0, f"{label}: fine moved by {step}"
        await cycle(dut, model, word, sign, gains, label)
        assert (known(dut.integ) - (600 << 10)) * direction > 0, f"{label}: integrator moved the wrong way"


@cocotb.test()
async def sign_slews_from_the_fourth_reading(dut):
    # Kp = 4 and Ki = 1/4 fine steps per code, lock point 6: code 0 counts as
    # -11 half codes (P = -22), the sign held four readings as -24 (P = -48)
    gains = (32, 3, 32, 7, 6)
    model = await start(dut, gains)
    early, late, inside = (clean_code(0), 0), (clean_code(12), 1), (clean_code(2), 0)
    runs = [
        ("early", [early] * 5, [578, 576, 575, 548, 545]),
        ("late", [late] * 5, [626, 627, 629, 653, 656]),
        # an in-range reading starts the count again
        ("early, in range, early", [early] * 3 + [inside] + [early] * 4,
         [578, 576, 575, 582, 573, 572, 570, 543]),
        # a change of side starts it again too
        ("early, then late", [early] * 3 + [late] * 4, [578, 576, 575, 622, 624, 625, 649]),
    ]
    for label, readings, fines in runs:
        await cycle(dut, model, clean_code(6), 0, gains, label, load=1, load_code=600)
        seen = []
        for n, (word, sign) in enumerate(readings):
            await cycle(dut, model, word, sign, gains, f"{label} {n}")
            seen.append(known(dut.fine))
        assert seen == fines, f"{label}: fine codes {seen}, expected {fines}"
    # a hold clears the count: an early reading after it kicks as code 0
    await cycle(dut, model, clean_code(6), 0, gains, "load", load=1, load_code=600)
    for n in range(3):
        await cycle(dut, model, early[0], early[1], gains, f"before hold {n}")
    await cycle(dut, model, early[0], early[1], gains, "hold", hold=1)
    await cycle(dut, model, early[0], early[1], gains, "after hold")
    assert known(dut.fine) == 573, f"after the hold: fine {known(dut.fine)}, expected 573"


# ------------------------------------------------------------------------------
# Bit-true run with random readings, gains and controls
# ------------------------------------------------------------------------------
@cocotb.test()
async def bit_true_random(dut):
    rng = random.Random(20240611)
    model = await start(dut)
    seen = set()

    # Widest terms first, then random gains and lock points
    corners = [(63, 0, 63, 0, 15), (63, 0, 63, 0, 0), (1, 15, 1, 15, 6), (63, 15, 63, 15, 11)]
    for segment in range(44):
        if segment < len(corners):
            gains = corners[segment]
        else:
            gains = (rng.randrange(64), rng.randrange(16), rng.randrange(64), rng.randrange(16),
                     rng.choice([rng.randrange(1, 12), rng.randrange(16)]))
        # Push toward a clamp in some segments, wander in the others
        style = rng.choice(["high", "low", "walk", "walk", "garbled"])
        count = rng.randrange(13)

        for n in range(60):
            if style == "high":
                count, sign = 12, 1
            elif style == "low":
                count, sign = 0, 0
            else:
                count = min(12, max(0, count + rng.choice([-1, 0, 1])))
                sign = rng.randrange(2)
            word = clean_code(count)
            if style == "garbled":
                word = rng.randrange(1 << 12)
            elif rng.random() < 0.1:
                word ^= 1 << rng.randrange(12)

            controls = {}
            roll = rng.random()
            if roll < 0.03:
                controls = {"load": 1, "load_code": rng.randrange(1024)}
            elif roll < 0.06:
                controls = {"hold": 1}
            elif roll < 0.09:
                controls = {"freeze": 1}
            elif roll < 0.12:
                controls = {"close": 0}
            elif roll < 0.30:
                controls = {"dither": rng.randrange(-(13 << 10), 13 << 10)}
            await cycle(dut, model, word, sign, gains, f"segment {segment} cycle {n}", **controls)

            if model.fine in (0, 1023):
                seen.add(f"fine {model.fine}")
            if model.integ in (0, INTEG_MAX):
                seen.add(f"integ {model.integ}")

    assert seen == {"fine 0", "fine 1023", "integ 0", f"integ {INTEG_MAX}"}, f"clamps reached: {seen}"


# ------------------------------------------------------------------------------
# Holdover load without a clock
# ------------------------------------------------------------------------------
@cocotb.test()
async def hold_now_loads_the_held_code(dut):
    gains = (32, 3, 32, 7, 6)
    model = await start(dut, gains)

    # a late reading leaves the proportional kick in the fine code
    for n in range(3):
        await cycle(dut, model, clean_code(9), 0, gains, f"late {n}")
    kicked = known(dut.fine)
    assert kicked != held(model.integ)

    # between edges the code drops to round(I) at once
    await Timer(2, unit="ns")
    dut.hold_now.value = 1
    await Timer(1, unit="ns")
    assert known(dut.fine) == held(model.integ)
    await Timer(5, unit="ns")
    assert known(dut.fine) == held(model.integ)

    # edges with the filter's own hold keep it, and so does the release
    for n in range(2):
        apply(dut, clean_code(9), 0, gains, hold=1)
        dut.hold_now.value = 1
        model.step(clean_code(9), 0, gains, hold=1)
        await RisingEdge(dut.clk)
        await Timer(1, unit="ns")
        check(dut, model, f"held {n}")
    dut.hold_now.value = 0
    await Timer(1, unit="ns")
    check(dut, model, "released")
