# ==============================================================================
# reference.py   Bit-true arithmetic of the loop filter
# ==============================================================================

TDC_BITS = 12
FINE_MAX = 1023
INTEG_MAX = (1 << 20) - 1
BEYOND = 24


def clean_code(count: int) -> int:
    """Thermometer word with `count` ones from bit 0."""
    return (1 << count) - 1


def decode(word: int) -> int:
    """Majority of each bit and its neighbours, then the number of leading ones."""
    padded = (word << 1) | 1
    count = 0
    for i in range(TDC_BITS):
        ones = ((padded >> i) & 1) + ((padded >> (i + 1)) & 1) + ((padded >> (i + 2)) & 1)
        if ones < 2:
            break
        count += 1
    return count


def error2(count: int, sign: int, lock_point: int, slew: bool = True) -> int:
    """Phase error in half codes about the threshold below the lock point.

    Beyond range the sign gives -BEYOND or +BEYOND when SLEW (the sign held
    for the three used readings before), else the code it picks, 0 or 12, as
    it would count in range.
    """
    if count == 0 or count == TDC_BITS:
        if slew:
            return BEYOND if sign else -BEYOND
        count = TDC_BITS if sign else 0
    return 2 * count - 2 * lock_point + 1


def scaled(mant: int, shift: int, e2: int) -> int:
    """mant * 2^-shift * e2 / 2 with 10 fractional bits, floored."""
    return (mant * e2 << 9) >> shift


def clamp(value: int, low: int, high: int) -> int:
    return max(low, min(high, value))


def held(integ: int) -> int:
    return clamp((integ + 512) >> 10, 0, FINE_MAX)


def carried(total: int):
    """Fine code and carried fraction of I + r + P (10 fractional bits)."""
    fine = total >> 10
    if 0 <= fine <= FINE_MAX:
        return fine, total & 1023
    return clamp(fine, 0, FINE_MAX), 0


class LoopFilter:
    """State after each rising edge, given the reading taken on the falling edge before it.

    Gains and lock point take effect one cycle after they are presented.
    """

    def __init__(self, reset_code: int, gains):
        self.integ = reset_code << 10
        self.fine = reset_code
        self.residue = 0
        self.code = 0
        self.sign = 0
        self.gains = tuple(gains)
        # used readings beyond range in a row, early and late, counted to 3
        self.early = 0
        self.late = 0

    def step(self, word, sign, gains, close=1, hold=0, freeze=0, load=0, load_code=0,
             dither=0):
        kp_mant, kp_shift, ki_mant, ki_shift, lock_point = self.gains
        self.gains = tuple(gains)
        count = decode(word)
        self.code, self.sign = count, sign

        beyond = count == 0 or count == TDC_BITS
        early, late = beyond and not sign, beyond and bool(sign)
        if load:
            self.integ = load_code << 10
            self.fine, self.residue = load_code, 0
        elif hold:
            self.fine, self.residue = held(self.integ), 0
        elif close and not freeze:
            slew = (early and self.early == 3) or (late and self.late == 3)
            e2 = error2(count, sign, lock_point, slew)
            total = self.integ + self.residue + dither + scaled(kp_mant, kp_shift, e2)
            self.fine, self.residue = carried(total)
            self.integ = clamp(self.integ + scaled(ki_mant, ki_shift, e2), 0, INTEG_MAX)
            self.early = min(self.early + 1, 3) if early else 0
            self.late = min(self.late + 1, 3) if late else 0
            return self.fine
        else:
            self.fine, self.residue = held(self.integ), 0
        self.early = self.late = 0
        return self.fine
