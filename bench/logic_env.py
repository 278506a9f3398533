# ==============================================================================
# logic_env.py   Phase-domain plant around agrquad_ctrl for cocotb
# ==============================================================================
import heapq
import json
import math
import random
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ROOT / "tests" / "cases" / "logic_corners.json"
sys.path.insert(0, str(ROOT / "model"))

import loop_model                       # noqa: E402

T_REF_PS    = 10_000.0
TDC_DELAY   = 1_000       # TDC outputs settle after the reference edge
LOCK_POINT  = 6
TOP_CODE    = 12
GATE_OPEN   = 500         # first gate to last, within a DCO period
GATE_CLOSE  = 1_500       # each gate closes on its own low phase
WAKE_DELAY  = 150_000     # RC on the wake flag, longer than an ordinary wake
FINE_CODES  = 1024
SHAPE_CODES = [0, 256, 512, 768, 1023]
SEARCH_CODE = 480         # the band search's code in rtl/sequencer.sv
DNL_BANDS   = (0, 31)     # bands of the dco_step bench's DNL
CARRIES     = ("384", "512")


class PlantError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corner tables
# ------------------------------------------------------------------------------
class Corner:
    """DCO table and TDC of one corner, from the typed-in bench results."""

    def __init__(self, name, entry, scale=1.0, tdc_scale=1.0, restart_offset_ps=0.0):
        bands = np.asarray(entry["bands_mhz"], dtype=float) * 1e6
        if bands.shape != (32, 2) or not np.all(bands[:, 1] > bands[:, 0]):
            raise PlantError(f"{name}: need 32 bands with a low and a high end")
        shape = np.asarray(entry["shape"], dtype=float)
        if shape.shape != (5,) or shape[0] != 0.0 or shape[-1] != 1.0 or np.any(np.diff(shape) <= 0):
            raise PlantError(f"{name}: the fine-curve shape must rise from 0 to 1 at 5 codes")
        self.name = name
        self.bands = bands * scale
        smooth = PchipInterpolator(SHAPE_CODES, shape)
        self.curve = smooth(np.arange(FINE_CODES))
        self.dnl = _carry_dnl(name, entry)
        self.carry_steps = _carry_steps(name, entry)
        # DNL read at bands 0 and 31, straight in the band between them
        self.curves = np.empty((32, FINE_CODES))
        for band in range(32):
            share = (band - DNL_BANDS[0]) / (DNL_BANDS[1] - DNL_BANDS[0])
            dnl = self.dnl[0] + (self.dnl[1] - self.dnl[0]) * share
            self.curves[band] = smooth(loop_model.dac_codes(dnl, SHAPE_CODES))
        if np.any(np.diff(self.curves, axis=1) <= 0):
            raise PlantError(f"{name}: a carry makes the DAC fall")
        self.lsb_ps = float(entry["tdc_lsb_ps"]) * tdc_scale
        self.offset_ps = float(entry["tdc_offset_ps"])
        self.tau_ps = float(entry["dac_tau_ns"]) * 1e3
        self.restart_offset_ps = float(entry.get("restart_offset_ps", 0.0)) + restart_offset_ps

    def frequency(self, band, fine):
        """Ring frequency at BAND and FINE, with the DAC's carry steps."""
        low, high = self.bands[band]
        return low + (high - low) * self.curves[band][fine]

    def table(self, band):
        """Ring frequency at every fine code of BAND."""
        low, high = self.bands[band]
        return low + (high - low) * self.curves[band]

    def gain(self, band, fine):
        """Hz a fine code at FINE, on the smooth curve without the carries."""
        low, high = max(fine - 8, 0), min(fine + 8, FINE_CODES - 1)
        width = self.bands[band][1] - self.bands[band][0]
        return width * (self.curve[high] - self.curve[low]) / (high - low)

    def lock_point(self, n):
        """Band and fine code the band search gives for N, by the same rule."""
        target = n * 1e12 / T_REF_PS
        codes = np.arange(FINE_CODES)
        for band in range(31, -1, -1):
            if self.frequency(band, SEARCH_CODE) >= target or \
                    (band == 0 and self.frequency(0, 896) >= target):
                fine = int(np.searchsorted(self.frequency(band, codes), target))
                return band, min(fine, FINE_CODES - 1)
        raise PlantError(f"{self.name}: no band reaches {target / 1e6:.0f} MHz")

    def loop_gain(self, band, fine, n):
        f0 = self.frequency(band, fine)
        return n * self.gain(band, fine) / (f0 ** 2 * self.lsb_ps * 1e-12)


def _carry_dnl(name, entry):
    try:
        dnl = np.asarray(entry["carry_dnl_lsb"], dtype=float)
    except (KeyError, TypeError, ValueError):
        raise PlantError(f"{name}: no DNL of the DAC's carries") from None
    carries = len(loop_model.DNL_CARRIES)
    if dnl.shape != (len(DNL_BANDS), carries) or not np.all(np.isfinite(dnl)):
        raise PlantError(f"{name}: the carry DNL needs {carries} figures at each of "
                         f"bands {DNL_BANDS}")
    if not isinstance(entry.get("carry_band"), int) or not 0 <= entry["carry_band"] < 32:
        raise PlantError(f"{name}: no band for the carry steps")
    return dnl


def _carry_steps(name, entry):
    """{carry code: (up, down)} in seconds, each the mean of its measured changes."""
    steps = entry.get("carry_steps_ps")
    if not isinstance(steps, dict) or sorted(steps) != sorted(CARRIES):
        raise PlantError(f"{name}: carry steps needed at {', '.join(CARRIES)}")
    found = {}
    for code in CARRIES:
        pair = []
        for direction in ("up", "down"):
            values = steps[code].get(direction) if isinstance(steps[code], dict) else None
            try:
                values = np.asarray(values, dtype=float)
            except (TypeError, ValueError):
                values = np.array([])
            if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
                raise PlantError(f"{name}: carry {code} has no step {direction}")
            pair.append(float(values.mean()) * 1e-12)
        found[int(code)] = tuple(pair)
    return found


def load_corner(name, **changes):
    entry = json.loads(CORNERS.read_text())["corners"][name]
    return Corner(name, entry, **changes)


# ------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------
def quiet_inputs(dut, gates_open):
    """Every input of agrquad_ctrl at a known level, reset asserted."""
    dut.rst_n.value = 0
    for name in ("standby", "reg_addr", "reg_wdata", "reg_we", "wake_late", "tdc_q", "tdc_sign",
                 "clk_ref", "div_rt"):
        getattr(dut, name).value = 0
    dut.gate_st.value = int(gates_open)


# L and H are levels; "-" is unknown, and must not reach int() as a minus sign
_LEVELS = str.maketrans("LH-", "01X")


def resolved(signal, unknown=None):
    """The signal as an unsigned integer, UNKNOWN where a bit is X, Z, U, W or -.

    L and H count as 0 and 1, as in cocotb's is_resolvable. The value is read
    as its bit string once, where a test of it bit by bit would build an
    object for every bit.
    """
    try:
        return int(str(signal.value).translate(_LEVELS), 2)
    except ValueError:
        return unknown


class Plant:
    """Reference, ring, divider, TDC, gates and the wake RC around the controller.

    Times are in ps. Every output of the controller is read 1 ps after each
    edge the plant drives, which is the only time it can change.
    """

    def __init__(self, dut, corner, seed=1):
        self.dut = dut
        self.rng = random.Random(seed)
        self.set_corner(corner)
        self.noise_ps = 0.0
        self.walk_ps = 0.0
        self.walk = 0.0
        # flicker FM of the ring: its timing added each reference period it runs
        self.flicker_ps = None
        self.flicker_at = 0
        self.ref_ppm = 0.0
        self.ref_on = True
        self.garble = 0
        self.stopped = False
        self.events = []
        self.now = 0.0

        # ring and divider
        self.running = False
        self.n = 8
        self.band = 0
        self.fine = 512
        self.dac = 1
        self.f_now = 0.0
        self.f_target = 0.0
        self.t_anchor = 0.0
        self.phase = 0.0
        self.next_div = None
        self.last_div = None
        self.div_edges = []

        # controller outputs as last read
        self.tdc_clear = 1
        self.gate_en = resolved(dut.gate_en, 0)
        self.gate_open = resolved(dut.gate_st, 0)
        self.gate_pending = None
        self.wake_since = None
        self.dco_history = []
        self.gate_history = []
        self.readings = []
        self.codes = []
        self.trace = []
        self.violations = []
        self.states = []

        # sign arbiter: +1 after a reference edge with no divider edge, -1 after
        # a divider edge with no reference edge, and the divider edges it has seen
        self.arbiter = 0
        self.arbiter_seen = 0

        self.next_ref = 1_000.0
        # the event loop: the one that may handle events is the newest; FINISHED
        # is made when run() starts
        self.generation = 0
        self.finished = None

    def set_flicker(self, flicker_s2, periods, seed, t_ref_ps=T_REF_PS):
        """The ring's flicker FM, S_t(f) = FLICKER_S2 / f^3, as the noise model's,
        drawn for PERIODS reference periods with SEED."""
        import noise_model

        if not (math.isfinite(flicker_s2) and flicker_s2 >= 0):
            raise PlantError(f"flicker level {flicker_s2!r}")
        if flicker_s2 == 0:
            self.flicker_ps, self.flicker_at = None, 0
            return
        t_ref_s = t_ref_ps * 1e-12
        rng = np.random.default_rng(seed)
        level = 4 * math.pi ** 2 * t_ref_s ** 2 * flicker_s2
        self.set_increments(noise_model.pink(int(periods), level, 1 / t_ref_s, rng) * 1e12)

    def set_increments(self, sequence_ps):
        """Ring timing in ps added in each reference period it runs, beside walk_ps."""
        sequence = np.asarray(sequence_ps, dtype=float)
        if sequence.ndim != 1 or sequence.size == 0 or not np.all(np.isfinite(sequence)):
            raise PlantError("the ring's increments must be a finite sequence")
        self.flicker_ps, self.flicker_at = sequence, 0

    def set_corner(self, corner):
        self.corner = corner

    # --------------------------------------------------------------------------
    # Ring phase with the DAC lag
    # --------------------------------------------------------------------------
    def _cycles(self, t):
        span = (t - self.t_anchor) * 1e-12
        tau = self.corner.tau_ps * 1e-12
        return self.f_target * span + (self.f_now - self.f_target) * tau * (1 - math.exp(-span / tau))

    def _frequency_at(self, t):
        span = t - self.t_anchor
        return self.f_target + (self.f_now - self.f_target) * math.exp(-span / self.corner.tau_ps)

    def _time_for(self, cycles):
        """ps from t_anchor until CYCLES more ring cycles have run."""
        tau = self.corner.tau_ps * 1e-12
        span = cycles / self.f_target
        for _ in range(6):
            done = self.f_target * span + (self.f_now - self.f_target) * tau * (1 - math.exp(-span / tau))
            rate = self.f_target + (self.f_now - self.f_target) * math.exp(-span / tau)
            span -= (done - cycles) / rate
        return span * 1e12

    def _reanchor(self, t):
        self.phase += self._cycles(t)
        self.f_now = self._frequency_at(t)
        self.t_anchor = t

    def _target(self):
        fine = self.fine if self.dac else 0
        return self.corner.frequency(self.band, fine)

    def _schedule_div(self):
        remaining = max(self.n - self.phase, 1e-6)
        self.next_div = self.t_anchor + self._time_for(remaining)
        self._push(self.next_div, "div_rise")

    # --------------------------------------------------------------------------
    # Events
    # --------------------------------------------------------------------------
    def _push(self, t, kind, data=None):
        heapq.heappush(self.events, (round(t), kind, id(data) if data is not None else 0, data))

    async def run(self):
        """Drives the plant's events until stop().

        A loop sleeps on a plain timer until the next event. A poke that comes
        while it sleeps hands the events to a fresh loop, and the sleeping one
        ends when it wakes, without handling any. A timer raced by a wake
        event would cost two tasks at every event of the run.
        """
        import cocotb
        from cocotb.triggers import Event
        from cocotb.utils import get_sim_time

        self.now = float(get_sim_time("ps"))
        self.next_ref = self.now + 1_000.0
        self._push(self.next_ref, "ref_rise")
        self._push(self.now + 1, "sample")
        self.finished = Event()
        cocotb.start_soon(self._loop(self.generation))
        await self.finished.wait()

    async def _loop(self, generation):
        from cocotb.triggers import Timer
        from cocotb.utils import get_sim_time

        while not self.stopped and generation == self.generation:
            now = get_sim_time("ps")
            # an idle tick keeps the wake RC and the gates moving with no clock at all
            if not self.events:
                self._push(now + T_REF_PS, "sample")
            t = self.events[0][0]
            if t > now:
                await Timer(t - now, unit="ps")
                continue
            _, kind, _, data = heapq.heappop(self.events)
            self.now = float(max(t, now))
            self._handle(kind, data)

    def stop(self):
        """Ends run() now; every loop ends at its next wake."""
        self.stopped = True
        if self.finished is not None:
            self.finished.set()

    def poke(self):
        """Reads the controller again after the case has driven an input."""
        import cocotb
        from cocotb.utils import get_sim_time

        self._push(get_sim_time("ps") + 1, "sample")
        if self.finished is not None and not self.stopped:
            self.generation += 1
            cocotb.start_soon(self._loop(self.generation))

    def _handle(self, kind, data):
        dut = self.dut
        if kind == "ref_rise":
            if not self.ref_on:
                self.next_ref = None
                return
            dut.clk_ref.value = 1
            self._read_tdc()
            self.trace.append((self.now, self.band, self.fine, self.running))
            period = T_REF_PS / (1 + self.ref_ppm * 1e-6)
            self.next_ref = self.now + period
            self._push(self.now + period / 2, "ref_fall")
            self._push(self.next_ref, "ref_rise")
            self._push(self.now + 1, "sample")
        elif kind == "ref_fall":
            dut.clk_ref.value = 0
            self._push(self.now + 1, "sample")
        elif kind == "div_rise":
            if not self.running or self.next_div is None or round(self.next_div) != round(self.now):
                return
            dut.div_rt.value = 1
            self.last_div = self.now
            self.div_edges.append(self.now)
            self._reanchor(self.now)
            self.phase = 0.0
            # the walk drawn since the last edge moves the edges from here on,
            # a whole divider period away from any edge the TDC still pairs
            self.t_anchor += self.walk
            self.walk = 0.0
            self._schedule_div()
            self._push(self.now + (self.next_div - self.now) / 2, "div_fall")
            self._push(self.now + 1, "sample")
        elif kind == "div_fall":
            dut.div_rt.value = 0
        elif kind == "tdc":
            word, sign = data
            dut.tdc_q.value = word
            dut.tdc_sign.value = sign
        elif kind == "gates":
            if self.gate_pending is not None and round(self.gate_pending) == round(self.now):
                self.gate_pending = None
                self.gate_open = data[0]
                dut.gate_st.value = self.gate_open
                self._push(self.now + 1, "sample")
        elif kind == "sample":
            self.sample()

    def _arbiter_late(self):
        """The arbiter's sign at the reference edge now: divider late (1) or early (0).

        It keeps the order of the edges, so a divider that runs slow stays late
        however far its edges fall behind, where the nearest edge would alias
        every half period.
        """
        for _ in self.div_edges[self.arbiter_seen:]:
            self.arbiter = max(self.arbiter - 1, -1)
        self.arbiter_seen = len(self.div_edges)
        self.arbiter = min(self.arbiter + 1, 1)
        return int(self.arbiter == 1)

    def _read_tdc(self):
        """Reading of the TDC for the reference edge now, applied after its delay.

        The ring's random walk and its flicker FM (set_flicker) add one step a
        reference period while it runs. The steps move the phase the TDC reads
        at once and the divider's edges from its next edge on, so the sign
        arbiter, which keeps the order of the edges, sees them too and never
        holds a sign against a walk beyond the TDC's range. The white noise
        moves one reading only.
        """
        if self.running and self.walk_ps:
            self.walk += self.rng.gauss(0.0, self.walk_ps)
        if self.running and self.flicker_ps is not None:
            if self.flicker_at >= self.flicker_ps.size:
                raise PlantError(f"the ring's flicker sequence of {self.flicker_ps.size} "
                                 "periods has run out")
            self.walk += float(self.flicker_ps[self.flicker_at])
            self.flicker_at += 1
        if self.tdc_clear:
            word, sign = 0, 0
            error = None
            self.arbiter = 0
            self.arbiter_seen = len(self.div_edges)
        elif not self.running:
            word, sign, error = 0, self._arbiter_late(), None
        else:
            late = self._arbiter_late()
            candidates = [t for t in (self.last_div, self.next_div) if t is not None]
            nearest = min(candidates, key=lambda t: abs(t - self.now))
            true_error = nearest - self.now + self.walk
            error = true_error + self.rng.gauss(0.0, self.noise_ps) if self.noise_ps \
                else true_error
            code = math.floor((error - self.corner.offset_ps) / self.corner.lsb_ps) + LOCK_POINT
            if 0 < code < TOP_CODE:
                word, sign = (1 << code) - 1, int(error > self.corner.offset_ps)
            else:
                code = TOP_CODE if late else 0
                word, sign = (1 << code) - 1, late
        if self.garble:
            self.garble -= 1
            word = self.rng.choice([0b000111000111, 0b011100001111, 0b111100111100])
        self.readings.append((self.now, error))
        if error is not None:
            self.codes.append((self.now, true_error, code))
        data = (word, sign)
        self._push(self.now + TDC_DELAY, "tdc", data)

    # --------------------------------------------------------------------------
    # Controller outputs
    # --------------------------------------------------------------------------
    def sample(self):
        dut = self.dut
        state = resolved(dut.u_seq.state, -1)
        if not self.states or self.states[-1][1] != state:
            self.states.append((self.now, state))
        dco_en = resolved(dut.dco_en, 1)
        band = resolved(dut.band, self.band)
        fine = resolved(dut.fine, self.fine)
        dac = resolved(dut.dac_en, 1)
        n = 5 + resolved(dut.n_sel, self.n - 5)
        self.tdc_clear = resolved(dut.tdc_clr, 1)
        gate_en = resolved(dut.gate_en, 0)
        gate_clr = resolved(dut.gate_clr, 0)

        if dco_en and not self.running:
            self._start()
        elif not dco_en and self.running:
            if resolved(dut.gate_st, 1):
                self.violations.append(f"{self.now / 1e3:.1f} ns: ring clamped with a gate open")
            self.running = False
            self.next_div = None
            self.dut.div_rt.value = 0
            self.dco_history.append((self.now, 0))
        if (band, fine, dac) != (self.band, self.fine, self.dac) or n != self.n:
            if self.running:
                self._reanchor(self.now)
            self.band, self.fine, self.dac, self.n = band, fine, dac, n
            if self.running:
                self.f_target = self._target()
                self._schedule_div()

        # gates open in phase order and close on their own phases, only with the ring running
        if gate_en != self.gate_en:
            if gate_en and not self.running:
                self.violations.append(f"{self.now / 1e3:.1f} ns: gates enabled with the ring clamped")
            self.gate_history.append((self.now, gate_en))
            self.gate_pending = None
        self.gate_en = gate_en
        if gate_clr and self.gate_open:
            self.gate_pending = self.now + 1
            self._push(self.gate_pending, "gates", (0,))
        elif gate_en != self.gate_open and self.running and self.gate_pending is None:
            self.gate_pending = self.now + (GATE_OPEN if gate_en else GATE_CLOSE)
            self._push(self.gate_pending, "gates", (gate_en,))

        # wake flag through the RC
        flag = resolved(dut.wake_flag, 1)
        if flag and self.wake_since is None:
            self.wake_since = self.now
        elif not flag:
            self.wake_since = None
        late = int(self.wake_since is not None and self.now - self.wake_since >= WAKE_DELAY)
        if resolved(dut.wake_late, 0) != late:
            dut.wake_late.value = late

    def _start(self):
        self.running = True
        self.dco_history.append((self.now, 1))
        self.f_target = self._target()
        self.f_now = self.f_target
        self.t_anchor = self.now + self.corner.restart_offset_ps
        self.phase = 0.0
        self.walk = 0.0
        self.last_div = None
        self._schedule_div()

    # --------------------------------------------------------------------------
    # Reference control
    # --------------------------------------------------------------------------
    def stop_reference(self):
        self.ref_on = False

    def start_reference(self, delay_ps):
        """Reference edges again from DELAY_PS after now."""
        self.ref_on = True
        self.next_ref = self.now + delay_ps
        self._push(self.next_ref, "ref_rise")

    # --------------------------------------------------------------------------
    # Figures
    # --------------------------------------------------------------------------
    def frequency_over(self, start_ps, stop_ps):
        """Mean ring frequency from the divider edges between two times."""
        edges = [t for t in self.div_edges if start_ps <= t <= stop_ps]
        if len(edges) < 3:
            return None
        return self.n * (len(edges) - 1) / ((edges[-1] - edges[0]) * 1e-12)

    def threshold_gain(self, start_ps, stop_ps):
        """Slope of the half-code error against the noiseless phase error, over the
        in-range readings between two times, as a multiple of the step's own slope."""
        points = [(error - self.corner.offset_ps, 2 * code - 2 * LOCK_POINT + 1)
                  for t, error, code in self.codes
                  if start_ps <= t <= stop_ps and 0 < code < TOP_CODE]
        if len(points) < 16:
            return None
        errors, halves = np.array(points).T
        slope = np.polyfit(errors, halves, 1)[0]
        return float(slope * self.corner.lsb_ps / 2)

    def dac_slope(self, start_ps, stop_ps):
        """Slope of the ring frequency over the fine codes held at the reference edges
        between two times, as a multiple of the smooth curve's gain there."""
        held = [(band, fine) for t, band, fine, running in self.trace
                if start_ps <= t <= stop_ps and running]
        if len(held) < 16 or len({band for band, _ in held}) != 1:
            return None
        band = held[0][0]
        codes = np.array([fine for _, fine in held])
        if np.ptp(codes) == 0:
            return None
        slope = np.polyfit(codes, self.corner.frequency(band, codes), 1)[0]
        return float(slope / self.corner.gain(band, int(round(np.mean(codes)))))

    def errors_since(self, start_ps):
        return [error for t, error in self.readings if t >= start_ps and error is not None]
