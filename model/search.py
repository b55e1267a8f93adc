"""Search timing, cut-off margin, trim window, retention and keeper energy of
the macro as equations, with parameters fitted from block runs at one corner.

Times are in seconds, charges in coulombs, every other quantity in SI units.
"""

import math
from dataclasses import dataclass, fields

BOLTZMANN = 1.380649e-23
CODES = 8
DEFAULT_CODE = 4
# cells 0 and 1 of the replica both compare against RSL
REPLICA_PATHS = 2

# kit mismatch of sg13_lv_nmos: threshold in V um and current factor in um, over sqrt(W L)
VTH_MISMATCH_V_UM = 0.0039
BETA_MISMATCH_UM = 0.005
COMPARE_AREA_UM2 = 0.4 * 0.13
TRIP_AREA_UM2 = 0.15 * 1.0


@dataclass
class Parameters:
    corner: str
    vdd: float
    temp_c: float
    trip_v: float
    match_line_f: float
    storage_f: float
    stored_high_v: float
    stored_search_v: float
    replica_line_v: float
    single_line_v: float
    compare_a: float
    compare_slope_a_per_v: float
    leakage_a: float
    clock_to_line_s: float
    sense_s: float
    trim_s: float
    trim_code: int
    trim_step_s: float
    guard_low_s: float
    guard_high_s: float
    cut_s: float
    cut_early_s: float
    cut_to_match_s: float
    droop_s: float
    held_cell_a: float

    @classmethod
    def from_dict(cls, values):
        """Parameters from a mapping; a missing, extra or non-numeric entry fails."""
        names = {f.name for f in fields(cls)}
        missing = names - set(values)
        extra = set(values) - names
        if missing or extra:
            raise ValueError(f"model parameters: missing {sorted(missing)}, unknown {sorted(extra)}")
        converted = {}
        for f in fields(cls):
            value = values[f.name]
            if f.name == "corner":
                if not isinstance(value, str) or not value:
                    raise ValueError("model parameters: corner must be a name")
                converted[f.name] = value
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"model parameters: {f.name} = {value!r} is not a number")
            converted[f.name] = int(value) if f.name == "trim_code" else float(value)
        return cls(**converted)

    def to_dict(self):
        return {f.name: getattr(self, f.name) for f in fields(self)}


# match-line discharge

def match_line_fall(capacitance_f, vdd, trip_v, current_a):
    """Time for a match line to fall from VDD to the sense trip point through
    one conducting compare device: t = C (VDD - Vtrip) / I."""
    if current_a <= 0:
        raise ValueError("compare current must be positive")
    if not 0 < trip_v < vdd:
        raise ValueError("trip point must lie between 0 and VDD")
    return capacitance_f * (vdd - trip_v) / current_a


def compare_current(p, line_v):
    """Compare current with its line at line_v, straight from the fitted point
    at the replica line's level."""
    return p.compare_a - p.compare_slope_a_per_v * (line_v - p.replica_line_v)


def replica_fall(p):
    return match_line_fall(p.match_line_f, p.vdd, p.trip_v, REPLICA_PATHS * p.compare_a)


def single_trit_fall(p):
    """Slowest single-trit mismatch: 15 rows discharge into one line, which
    sits higher than the replica's line, so each draws less current."""
    return match_line_fall(p.match_line_f, p.vdd, p.trip_v, compare_current(p, p.single_line_v))


# trim delay and search delay

def guard(p, code):
    """EARLY advance at a code, straight between the ends of the code range."""
    return p.guard_low_s + (p.guard_high_s - p.guard_low_s) * code / (CODES - 1)


def trim_delay(p, code, early=False):
    """FIRE to DONE: the delay at the fitted code, moved by whole steps, less
    the guard with EARLY."""
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} outside 0..{CODES - 1}")
    delay = p.trim_s + (code - p.trim_code) * p.trim_step_s
    return delay - guard(p, code) if early else delay


def replica_fire(p):
    """Clock edge to FIRE: line fall, replica match line to the trip point,
    sense stage."""
    return p.clock_to_line_s + replica_fall(p) + p.sense_s


def search_delay(p, code=DEFAULT_CODE):
    """Clock edge to the last settled MATCH output."""
    return replica_fire(p) + trim_delay(p, code) + p.cut_s + p.cut_to_match_s


# cut-off margin under mismatch

def crossing_spread(p):
    """One sigma of the single-trit crossing against the replica's, from the
    kit's mismatch of both compare devices and both sense trip devices."""
    fall = single_trit_fall(p)
    sigma_vth = VTH_MISMATCH_V_UM / math.sqrt(COMPARE_AREA_UM2)
    sigma_beta = BETA_MISMATCH_UM / math.sqrt(COMPARE_AREA_UM2)
    sigma_current = math.hypot(p.compare_slope_a_per_v * sigma_vth / p.compare_a, sigma_beta)
    slew = p.compare_a / p.match_line_f
    sigma_trip = VTH_MISMATCH_V_UM / math.sqrt(TRIP_AREA_UM2) / slew
    one_side = math.hypot(fall * sigma_current, sigma_trip)
    return math.sqrt(2) * one_side


def margin(p, code, early=False, offset_s=0.0):
    """Time from the slowest single-trit crossing to the earlier CUT edge;
    offset_s moves the single-trit crossing (a mismatch draw)."""
    cut = replica_fire(p) + trim_delay(p, code, early) + p.cut_early_s
    single = p.clock_to_line_s + single_trit_fall(p) + offset_s
    return cut - single


def window_top(p):
    """Latest CUT that still leaves the full-match lines above the trip point."""
    return p.clock_to_line_s + p.droop_s


def code_passes(p, code):
    """A code passes when it searches right with and without EARLY: with EARLY
    the cut-off still follows the single-trit crossing, without it the
    full-match lines are still up when the cut-off closes."""
    early_margin = margin(p, code, early=True)
    late_cut = replica_fire(p) + trim_delay(p, code) + p.cut_s
    return early_margin > 0 and late_cut < window_top(p)


def trim_map(p):
    return [code_passes(p, code) for code in range(CODES)]


def map_text(passing):
    return "".join("P" if ok else "." for ok in passing)


# storage node

def kt_over_c_v(p):
    """RMS noise left on the storage node when the wordline falls."""
    return math.sqrt(BOLTZMANN * (p.temp_c + 273.15) / p.storage_f)


def droop_rate(p):
    """Loss of the stored high with its bit line low: I_leak / C_s."""
    return p.leakage_a / p.storage_f


def retention(p, code=DEFAULT_CODE, sigmas=3.0):
    """Longest hold with the bit line low after which a lone stored 1 still
    pulls its match line to the trip point before the earlier CUT edge. The
    stored high may lose what brings the compare current down to the level
    that just fills that time, less a kT/C draw of the given sigmas. The
    current's slope against its line level stands in for its slope against
    the gate."""
    allowed = replica_fire(p) + trim_delay(p, code) + p.cut_early_s - p.clock_to_line_s
    needed = p.match_line_f * (p.vdd - p.trip_v) / allowed
    loss = (p.compare_a - needed) / p.compare_slope_a_per_v - sigmas * kt_over_c_v(p)
    rate = droop_rate(p)
    if loss <= 0:
        return 0.0
    return math.inf if rate <= 0 else loss / rate


# keeper energy

def row_fall(p, trits):
    """A row mismatching in n trits falls to the trip point n times as fast."""
    return match_line_fall(p.match_line_f, p.vdd, p.trip_v, trits * p.compare_a)


def row_current(p, trits):
    """Settled current of a fallen row mismatching in n trits: its 16 - n
    matching cells draw from held lines and its n mismatching cells sink into
    pulled lines, in series through the match line."""
    if not 0 <= trits <= 16:
        raise ValueError(f"{trits} mismatching trits")
    if trits in (0, 16):
        return 0.0
    held = (16 - trits) * p.held_cell_a
    pulled = trits * p.compare_a
    return held * pulled / (held + pulled)


def keeper_energy(p, mismatches, code=DEFAULT_CODE):
    """Energy the keepers feed the mismatching rows from each row's fall to the
    trip point until DONE; mismatches holds each row's count of mismatching
    trits."""
    done = replica_fire(p) + trim_delay(p, code)
    energy = 0.0
    for trits in mismatches:
        current = row_current(p, trits)
        if current == 0.0:
            continue
        fallen = p.clock_to_line_s + row_fall(p, trits)
        energy += current * max(done - fallen, 0.0) * p.vdd
    return energy
